"""Routed logic plot

Writes doc/plots/routed_logic.png from the routed DEF of the last flow run (build/flow/run/orfs unless --run
names another). Run it by hand with the Python that has the klayout module:
    $PYTHON_EXE scripts/routed_logic_plot.py
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"
LEF_FILES = [PLATFORM / "lef" / "asap7_tech_1x_201209.lef", PLATFORM / "lef" / "asap7sc7p5t_28_R_1x_220121a.lef"]
OUTPUT = ROOT / "doc" / "plots" / "routed_logic.png"
# Pixels of the image, small enough for a plot under 150 kB
SIZE = 900
LIMIT_BYTES = 150_000


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "flow" / "run" / "orfs",
                        help="run folder of the flow (WORK_HOME)")
    arguments = parser.parse_args()
    definition = arguments.run / "results" / "asap7" / "dll_logic" / "base" / "6_final.def"
    for path in [definition, *LEF_FILES]:
        if not path.exists():
            print(f"plot: {path} not found", file=sys.stderr)
            return 1

    # Routed DEF with the kit's LEF
    print(f"plot: reading {definition}", flush=True)
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(path) for path in LEF_FILES]
    config.read_lef_with_def = False
    options.lefdef_config = config
    view = lay.LayoutView()
    view.load_layout(str(definition), options, True)
    view.max_hier()
    view.zoom_fit()
    # Wires and cells only, with no cell frames or names
    for setting, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("cell-box-flag", "false"),
                           ("text-visible", "false"), ("ghost-cells-visible", "false")):
        view.set_config(setting, value)
    # Layers of the DEF in the view's own colours, labels hidden
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        node.visible = not node.source_name.endswith(".LABEL")
        node.dither_pattern = 5
        view.set_layer_properties(layers, node)
        layers.next()

    # Image
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(OUTPUT), SIZE, SIZE)
    size = OUTPUT.stat().st_size
    print(f"plot: wrote {OUTPUT.relative_to(ROOT)}, {size} bytes", flush=True)
    if size > LIMIT_BYTES:
        print(f"plot: the image is over {LIMIT_BYTES} bytes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
