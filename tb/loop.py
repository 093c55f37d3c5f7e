"""Loop around the logic"""

import math
import sys
from pathlib import Path

import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.phase_domain import Parameters, Plant  # noqa: E402

# Time unit of the bench. The 0.75 GHz reference is 1333336 fs, so that every pclk of 25 to
# 200 MHz from the same source is a whole number of femtoseconds with an even half period.
UNIT = "fs"
REFERENCE_FS = {1.0e9: 1_000_000, 0.75e9: 1_333_336}

# Register map
CONTROL_ADDRESS = 0x00
STATUS_ADDRESS = 0x04
BAND_ADDRESS = 0x08
STATE_RUN = 4


def reference_fs(freq_hz):
    return REFERENCE_FS[freq_hz]


def pclk_period(freq_hz, pclk_hz):
    """pclk period in fs as a whole multiple of the source that makes the reference."""
    ratio = freq_hz / pclk_hz
    period = REFERENCE_FS[freq_hz] * ratio
    if abs(period - round(period)) > 1e-6 or round(period) % 2:
        raise ValueError(f"pclk {pclk_hz} Hz is not an even number of fs at {freq_hz} Hz")
    return int(round(period))


def plant_frequency(freq_hz):
    """Reference frequency the plant runs at, exactly the bench's period."""
    return 1e15 / REFERENCE_FS[freq_hz]


# Parameters for the cases

def scaled(params, factor):
    """Every band's delay times a factor."""
    return params.copy(delays=params.delays * factor)


def with_band(params, freq_hz, band, duty, place=0.97):
    """Scales the delays so band's line at the mid preset spans place periods.

    Band delays step by about 10 %, so 0.97 puts the next band above one period and the search
    keeps this band.
    """
    period = 1.0 / freq_hz
    level = params.preset_mid_level
    return scaled(params, place * period / params.line_delay(band, level))


def with_fast_start(params, freq_hz, band, ratio):
    """Bends the delay curve above mid-window so the fast preset puts band's line at ratio periods."""
    period = 1.0 / freq_hz
    middle = params.preset_mid_level
    level = params.preset_fast_level
    target = ratio * period / params.line_delay(band, level)
    controls = np.unique(np.concatenate([params.controls, [level]]))

    def factor(vctrl):
        if vctrl <= middle:
            return 1.0
        share = min(1.0, (vctrl - middle) / (level - middle))
        return math.exp(math.log(target) * share)

    delays = np.array([[params.line_delay(band_index, vctrl) * factor(vctrl) for vctrl in controls]
                       for band_index in range(params.delays.shape[0])])
    return params.copy(controls=controls, delays=delays)


# Plant driver

class Loop:
    """Runs the plant one reference cycle at a time and the logic clock at one eighth of it.

    Clock edges fall at the start of a reference cycle. Half a cycle later the driver reads the
    logic's outputs into the plant, steps it, and drives the word and flags back. The word is
    therefore one reference cycle old at the next logic clock edge and reaches the sequencer
    through its own two-flop synchroniser.
    """

    def __init__(self, dut, plant, freq_hz):
        self.dut = dut
        self.plant = plant
        self.period = reference_fs(freq_hz)
        self.phase = 0
        self.cycles = 0
        self.logic_cycles = 0
        self.time_fs = 0
        self.hooks = []
        self.hold_vctrl = None
        self.running = True
        self.stop_level = None

    def stop(self, level):
        """Stops the reference at the next cycle start where the logic clock has this level."""
        self.stop_level = level

    def restart(self, freq_hz, duty):
        self.period = reference_fs(freq_hz)
        self.plant.start_reference(plant_frequency(freq_hz), duty)

    def _clock_level(self):
        return int(self.dut.clk_logic.value)

    def outside(self):
        low, high = self.plant.params.window
        return not low <= self.plant.vctrl <= high

    async def run(self):
        dut = self.dut
        plant = self.plant
        while self.running:
            if self.stop_level is not None and self._clock_level() == self.stop_level:
                # The logic clock stops at the reference's level
                plant.stop_reference(self.stop_level)
                self.stop_level = None
            if plant.reference_running:
                if self.phase == 0:
                    dut.clk_logic.value = 1
                    self.logic_cycles += 1
                elif self.phase == 4:
                    dut.clk_logic.value = 0
                self.phase = (self.phase + 1) % 8
            half = self.period // 2
            await Timer(half, unit=UNIT)
            # Logic outputs into the plant
            plant.band = int(dut.band.value)
            plant.pd_en = int(dut.pd_en.value)
            plant.mode = int(dut.mode.value)
            plant.preset_mid = int(dut.preset_mid.value)
            plant.preset_fast = int(dut.preset_fast.value)
            if self.hold_vctrl is not None:
                plant.vctrl = self.hold_vctrl
            plant.step()
            outside = plant.outside
            if self.hold_vctrl is not None:
                plant.vctrl = self.hold_vctrl
                outside = self.outside()
            # Word and flags back
            word = sum(int(bit) << index for index, bit in enumerate(plant.bits))
            dut.word.value = word
            dut.early.value = int(plant.early)
            dut.outside.value = int(bool(outside))
            dut.up_long.value = int(bool(plant.up_long))
            self.cycles += 1
            self.time_fs += self.period
            for hook in self.hooks:
                hook(self)
            await Timer(self.period - half, unit=UNIT)


# APB master

class Apb:
    def __init__(self, dut):
        self.dut = dut

    def idle(self):
        self.dut.psel.value = 0
        self.dut.penable.value = 0
        self.dut.pwrite.value = 0
        self.dut.paddr.value = 0
        self.dut.pwdata.value = 0

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await FallingEdge(dut.pclk)
        self.idle()

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        value = int(dut.prdata.value)
        await FallingEdge(dut.pclk)
        self.idle()
        return value


def start_pclk(dut, freq_hz, pclk_hz):
    clock = Clock(dut.pclk, pclk_period(freq_hz, pclk_hz), unit=UNIT)
    clock.start()
    return clock


def nominal(corner):
    return Parameters.nominal(corner)


def new_plant(params, freq_hz, duty, vctrl=None):
    return Plant(params, plant_frequency(freq_hz), duty, params.preset_mid_level if vctrl is None else vctrl)
