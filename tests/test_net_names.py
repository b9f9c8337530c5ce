# ============================================================================
# test_net_names.py  Inner nets that differ from ports only in case
# ============================================================================

import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("check_net_names", Path(__file__).parents[1] / "tools" / "check_net_names.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

CLASH = """.subckt cell A Y VDD VSS
XM1 a_n A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XM2 y a_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
"""


def test_case_only_difference_found():
    assert check.clashes(CLASH) == ["cell: net y is port Y"]


def test_same_case_is_the_port():
    assert check.clashes(CLASH.replace("XM2 y", "XM2 Y")) == []


def test_command_fails_on_clash(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CLASH)
    assert check.main([str(path)]) == 1
    assert check.main([]) == 2
