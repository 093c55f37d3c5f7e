"""Interpolator code ports"""

CODES = 128
# Code bits in the order of their weight, and the cell's code ports in port order
CODE_BITS = ["weight0", "weight1", "weight2", "weight3", "sel0", "sel1", "sel2"]
CODE_PORTS = ["sel0", "sel1", "sel2", "weight0", "weight1", "weight2", "weight3"]
# Code of the interpolator in every deck of the top, sel 4 and weight 8, so both muxes and the blend run
TOP_CODE = 72
# The retiming clock's load beside the cell's own wire: the clock inputs of a link's retiming flops
RETIME_LOAD = "{4f*cfac}"


def code_bits(code):
    """Level of each code port for a code, 16 sel + weight."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return {name: (code >> bit) & 1 for bit, name in enumerate(CODE_BITS)}


def code_sources(code, vdd):
    """Fixed code sources of a deck of the top, one line a port."""
    return [f"v{name} {name} 0 {vdd if level else 0.0}" for name, level in code_bits(code).items()]
