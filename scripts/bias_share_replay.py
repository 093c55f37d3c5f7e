"""Model with and without bias shares"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import model_bench  # noqa: E402
import dll  # noqa: E402


def replayed_run(deck, folder, name="deck", priority=None):
    """The log of a deck that a model bench run already ran, in place of running it again."""
    log = Path(folder) / f"{name}.log"
    if not log.is_file():
        raise spice.SimulationError(f"{log}: no log of this deck in the model bench's run folder")
    return log.read_text(errors="replace"), 0.0


def main():
    parser = argparse.ArgumentParser(description="Reads the decks of one model bench run again and runs the model "
                                                 "with its measured bias shares and with all of each correction "
                                                 "on the next launch, as before the shares.")
    parser.add_argument("--corner", required=True, choices=sorted(spice.CORNERS))
    parser.add_argument("--run", required=True, type=Path, help="the model bench's run folder under signoff's out")
    parser.add_argument("--start", nargs=2, type=float, metavar=("PS_1000MHZ", "PS_750MHZ"),
                        help="start offsets of the ten-cycle runs, from the loop bench")
    parser.add_argument("--band", nargs=2, type=int, metavar=("BAND_1000MHZ", "BAND_750MHZ"),
                        help="bands of the ten-cycle runs, from the loop bench")
    parser.add_argument("--rows", action="store_true", help="also the model bench's rows, both ways")
    arguments = parser.parse_args()
    spice.use_corner(arguments.corner)
    os.environ["SIGNOFF_DIR"] = str(arguments.run.resolve())
    spice.run_timed = replayed_run
    settings = spice.corner()
    measured = model_bench.measure(settings, gain_only=not arguments.rows)
    before = measured.copy(bias_shares=(1.0,))
    print(f"bias shares {', '.join(f'{share:.3f}' for share in measured.bias_shares)}", flush=True)
    for label, params in (("with shares", measured), ("without shares", before)):
        if arguments.rows:
            print(f"model rows {label}", flush=True)
            model_bench.report(params)
        if arguments.start:
            for end, offset, band in zip(dll.ENDS, arguments.start, arguments.band):
                run = dll.model_ten_cycles(params, end["freq"], end["duty"], band, offset * 1e-12)
                print(f"{label}: {end['name']} band {band} from {offset:+.3f} ps at {run['vctrl']:.4f} V, "
                      f"gain_model_run {run['steady']['gain']:.4f}, static phase error {run['spe'] * 1e12:+.3f} ps",
                      flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
