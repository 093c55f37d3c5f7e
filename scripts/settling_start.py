"""Settling run start experiments"""

# Short copies of a loop bench settling deck with one change each, for the design note on the settling
# gain at ss_cold. Each copy runs a given number of reference cycles after enable and keeps the bias and
# pump nodes besides the bench's probes. The script prints, for each pairing after enable, the phase
# error, its ratio to the one before, the line delay of the launch and the control at the pairing.

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import dll  # noqa: E402
import spice  # noqa: E402
from model import measure  # noqa: E402

EXTRA = ["xtop.xcp.vbp", "xtop.icp", "xtop.xbias.n1", "xtop.up", "xtop.dn"]


def pd_en_time(text):
    """Rise of pd_en in the deck's source."""
    found = re.search(r"^vpden pdensrc 0 pwl\(0\.0000e\+00 0\.0 (\S+) 0\.0", text, re.M)
    if not found:
        raise RuntimeError("the deck has no pd_en source of the loop bench's form")
    return float(found.group(1))


def variant(text, cycles, delay, loads, initial, step=3e-12):
    """Deck text with pd_en moved by delay, the smooth line's bias loads scaled and a batch transient."""
    period = float(re.search(r"pulse\(0 \{vdd\} \S+ \S+ \S+ \S+ (\S+)\)", text).group(1))
    enable = pd_en_time(text)
    if delay:
        # pd_en source moved, earlier where delay is negative
        moved = dll.grid(enable + delay)
        text, count = re.subn(rf"^(vpden pdensrc 0 pwl\(0\.0000e\+00 0\.0) {enable:.4e} 0\.0 {enable + dll.EDGE:.4e} ",
                              rf"\g<1> {moved:.4e} 0.0 {moved + dll.EDGE:.4e} ", text, flags=re.M)
        if count != 1:
            raise RuntimeError("pd_en was not moved")
        enable = moved
    if loads != 1.0:
        # Smooth line inline, its bias loads scaled
        path = ROOT / "circuits" / "behavioural" / "dl_line_smooth.sp"
        line = path.read_text()
        for name, node, value in (("cvbn", "vbn vss", 32), ("cvbp", "vbp vdd_line", 144)):
            old = f"{name} {node} {value}f"
            if old not in line:
                raise RuntimeError(f"the smooth line has no {old}")
            line = line.replace(old, f"{name} {node} {value * loads:g}f")
        if f".include {path}\n" not in text:
            raise RuntimeError("the deck does not include the smooth line")
        text = text.replace(f".include {path}\n", line)
    if initial:
        text = re.sub(r"^\.ic .*$", initial, text, flags=re.M)
    stop = enable + cycles * period + period / 2
    probes = dll.SETTLING_PROBES + EXTRA
    head = text.split(".save")[0]
    tail = "\n".join(spice.transient_lines(f"tran 1p {stop:.4e} 0 {step:.2e} uic", dll.saved_vectors(probes)))
    return head + tail + "\n", enable, period, stop, probes


def analyse(folder, probes, enable, period, stop, half):
    waves = measure.read_wrdata(Path(folder) / "waves.txt", dll.saved_vectors(probes), stop)
    time = waves["time"]
    taps = [measure.edge_times(time, waves[f"v(xtop.tap{k})"], half) for k in range(9)]
    errors = measure.phase_errors(taps[0], taps[8][taps[8] > enable])
    pairings = taps[8][taps[8] > enable]
    delays = dll.launch_delays(taps, 0, stop)
    rows = []
    for index, (moment, error) in enumerate(zip(pairings, errors)):
        at = min(np.searchsorted(time, moment), len(time) - 1)
        launch = [delay for start, delay in delays if abs(start + delay - moment) < 1e-12]
        rows.append({"n": index, "error": error, "delay": launch[0] if launch else float("nan"),
                     "vctrl": waves["v(vctrl)"][at], "vbn": waves["v(xtop.vbn)"][at],
                     "vbp": waves["v(xtop.vbp)"][at], "pump_vbp": waves["v(xtop.xcp.vbp)"][at],
                     "icp": waves["v(xtop.icp)"][at]})
    before = [delay for start, delay in delays if start + delay < enable]
    return rows, before


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="settling deck of a loop bench run")
    parser.add_argument("name", help="run folder under build/runs/settling_start")
    parser.add_argument("--cycles", type=int, default=16, help="reference cycles after enable")
    parser.add_argument("--delay", type=float, default=0.0,
                        help="pd_en later by this many seconds, earlier where negative")
    parser.add_argument("--loads", type=float, default=1.0, help="scale of the smooth line's bias loads")
    parser.add_argument("--initial", default="", help="replacement .ic line")
    parser.add_argument("--vdd", type=float, default=0.665)
    parser.add_argument("--step", type=float, default=3e-12, help="largest time step, 2e-12 at ff")
    arguments = parser.parse_args()

    text = Path(arguments.deck).read_text()
    deck, enable, period, stop, probes = variant(text, arguments.cycles, arguments.delay, arguments.loads,
                                                 arguments.initial, arguments.step)
    folder = spice.work_folder(f"settling_start/{arguments.name}")
    print(f"[start] {arguments.name}: pd_en at {enable * 1e9:.3f} ns, {arguments.cycles} cycles, running", flush=True)
    _, cpu = spice.run_timed(deck, folder, "start")
    rows, before = analyse(folder, probes, enable, period, stop, arguments.vdd / 2)
    print(f"[start] {arguments.name}: {cpu:.1f} CPU s, line delays of the launches before enable "
          + ", ".join(f"{delay * 1e12:.2f}" for delay in before) + " ps")
    print("n  error_ps  ratio  delay_ps  vctrl_V  vbn_V  vbp_V  pump_vbp_V  icp_V")
    previous = None
    for row in rows:
        ratio = row["error"] / previous if previous else float("nan")
        print(f"{row['n']:2d} {row['error'] * 1e12:8.3f} {ratio:6.3f} {row['delay'] * 1e12:9.2f} {row['vctrl']:8.5f} "
              f"{row['vbn']:7.5f} {row['vbp']:7.5f} {row['pump_vbp']:8.5f} {row['icp']:7.5f}")
        previous = row["error"]


if __name__ == "__main__":
    main()
