"""Run folder tests"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402


def test_by_hand_a_corner_name_gives_a_folder_of_its_own(monkeypatch, tmp_path):
    print("by hand, loop folders of two corners differ and lie under build/runs/CORNER")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    cold = spice.work_folder("loop_settling_1000mhz", "ss_cold")
    hot = spice.work_folder("loop_settling_1000mhz", "ff_hot_low_supply")
    assert cold == tmp_path / "build" / "runs" / "ss_cold" / "loop_settling_1000mhz"
    assert hot == tmp_path / "build" / "runs" / "ff_hot_low_supply" / "loop_settling_1000mhz"
    assert (cold / ".spiceinit").is_file() and (hot / ".spiceinit").is_file()
    assert spice.work_folder("rail_window") == tmp_path / "build" / "runs" / "rail_window"


def test_under_signoff_the_folder_keeps_its_name(monkeypatch, tmp_path):
    print("under signoff the corner name is ignored, signoff's folder is per corner already")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert spice.work_folder("loop_ten_750mhz_long", "ss") == tmp_path / "signoff" / "loop_ten_750mhz_long"
