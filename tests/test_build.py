# ============================================================================
# test_build.py  Compiled searches of the build
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
SEARCH = Path("benches") / "offset_search.sv"
IMAGE = Path("build") / "rtl" / "offset_search.vvp"

pytestmark = pytest.mark.skipif(shutil.which("make") is None or shutil.which("iverilog") is None,
                                reason="needs make and iverilog")


def project_copy(tmp_path, source_text):
    """The Makefile and the search source in a folder whose path holds a space and a comma."""
    project = tmp_path / "a project, copy"
    (project / SEARCH.parent).mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", project / "Makefile")
    (project / SEARCH).write_text(source_text)
    return project


def make_image(project):
    return subprocess.run(["make", "-s", str(IMAGE)], cwd=project, capture_output=True, text=True,
                          timeout=60, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(project)})


def test_search_compiles_in_a_path_with_a_space_and_a_comma(tmp_path):
    project = project_copy(tmp_path, (ROOT / SEARCH).read_text())
    result = make_image(project)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (project / IMAGE).is_file()


def test_failed_compile_stops_the_build_with_an_error(tmp_path):
    text = (ROOT / SEARCH).read_text().replace("endmodule", "endmodul")
    project = project_copy(tmp_path, text)
    result = make_image(project)
    assert result.returncode != 0
    assert "offset_search.sv" in result.stderr and "rror" in result.stderr, result.stderr
    assert not (project / IMAGE).exists()
