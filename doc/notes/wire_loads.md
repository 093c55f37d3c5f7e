# Wire loads and the wire factor

## Rule

Every wire load is a capacitor to vss, 0.15 fF on a net inside a cell and 1 fF on a net that crosses cells, times `cfac`. The wire loads of the delay line and the combiner are also multiplied by `wfac`, which is 1 at every corner but the doubled-wire slow corner `ss_wire`, where it is 2 and stands in for a drawn layout of those two blocks. The plan's section on blocks sets this rule.

| Netlist | Wire loads take wfac |
|---|---|
| `dl_stage`, `dl_line` | every wire load, the tap wires 0 to 8 and the wire part of the dummy stage loads |
| `comb`, `comb_pulse`, `comb_merge`, `div2` | every wire load |
| `dll_top` | `cw_vbn` and `cw_vbp` only |
| `bias`, `cp`, `pfd`, `fld`, `tap_dummy`, `outbuf`, `div8` | none |
| any netlist added later, for example the interpolator | none, until the rule is changed here and in the test |

The gate part of a dummy stage load (1.8 fF, and 27.8 fF on stage 15) and the stage's own load and band capacitors are not wires and take `cfac` alone.

## Nets of the top

Four wires of the top carried `wfac` before the change that this note records.

- vbn and vbp come from the bias and run along all sixteen stages of the line, so their length is the line's. They keep `wfac`.
- q and qb run from the combiner's divider to the output buffer and its dummy. Their length is set by where the buffers sit, not by the extent of the line or the combiner, so they are nets between blocks like up, dn and vctrl. They lost `wfac`.

The change to q and qb moves nothing at tt, ss and ff, where `wfac` is 1. The line bench's full deck and the combiner bench already loaded q and qb with `{1f*cfac}`, and the tap spacing bench now does too. The detector bench's tap wires now take `wfac`, as the line's do.

## Test

`tests/test_wire_loads.py` reads every netlist in `circuits/` and evaluates each capacitor at `wfac` 1 and 2. A wire load of the line or combiner must grow by exactly its wire value, and every other capacitor must not grow at all. Every capacitor must scale with `cfac`. The behavioural models in `circuits/behavioural/` are fitted at each corner and are not read.
