# ============================================================================
# decks.py  Testbench control blocks run around ideal stand-ins
# ============================================================================

"""Helpers of the search tests: a testbench's own control block, run by
ngspice after a circuit of ideal stand-ins, and the figures and errors that
it prints."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEARCH_IMAGE = ROOT / "build" / "rtl" / "offset_search.vvp"


def control_block(deck):
    """The deck's .control block, with the project root filled in."""
    text = Path(deck).read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.MULTILINE | re.DOTALL)
    assert match, f"{deck} has no control block"
    return match[0].replace("$ROOT", str(ROOT))


def link_search_image(folder):
    """The build's offset search image, linked into the run folder as search.vvp."""
    assert SEARCH_IMAGE.is_file(), f"{SEARCH_IMAGE} is missing: the build compiles it (make rtl)"
    (Path(folder) / "search.vvp").symlink_to(SEARCH_IMAGE)


def run(folder, circuit, deck, names):
    """Runs the circuit with the deck's control block.

    Returns the printed figures of the given names (each a list, in the
    order printed), the lines that start with "error:", and the log.
    """
    (Path(folder) / "search.sp").write_text(circuit + control_block(deck) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(rf"^({'|'.join(names)}) = (\S+)$", log, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    errors = re.findall(r"^error: .*$", log, re.MULTILINE)
    return figures, errors, log


def assert_refused(result, word=None):
    """No figure, and an error line that holds the word when one is given."""
    figures, errors, log = result
    assert not figures, log
    assert errors, log
    if word:
        assert any(word in error for error in errors), log
