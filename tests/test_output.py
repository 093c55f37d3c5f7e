"""Whole output lines from threads"""

import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402


class SlowStream:
    """A stream that gives other threads a turn inside every write, as a pipe's buffer may."""

    def __init__(self):
        self.parts = []

    def write(self, text):
        for character in text:
            self.parts.append(character)
            time.sleep(0)

    def flush(self):
        pass


def test_lines_from_threads_stay_whole():
    stream = SlowStream()
    lines = [[f"figure_{thread}_{index} = {index}.5" for index in range(40)] for thread in range(6)]

    def speak(own):
        for line in own:
            spice.say(line, stream)

    threads = [threading.Thread(target=speak, args=(own,)) for own in lines]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    written = "".join(stream.parts).splitlines()
    assert sorted(written) == sorted(line for own in lines for line in own)


def test_line_goes_to_standard_output_by_default(capsys):
    spice.say("locked = 1")
    assert capsys.readouterr().out == "locked = 1\n"
