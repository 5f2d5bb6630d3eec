# ------------------------------------------------------------------------------
# test_makefile.py: the one list of variants that make builds and signs off
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

@pytest.fixture
def project(tmp_path):
    """The Makefile in a folder of its own, beside the sources it names and a specs/ folder of made-up
    variants; specs/hand/ holds a file that is no variant."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copy(ROOT / "pyproject.toml", tmp_path / "pyproject.toml")
    for name in ("llascasizer", "benches", "signoff"):
        (tmp_path / name).symlink_to(ROOT / name)
    (tmp_path / "specs" / "hand").mkdir(parents=True)
    for name in ("zz1", "zz2", "hand/zz3"):
        (tmp_path / "specs" / f"{name}.toml").write_text("")
    return tmp_path


def planned(folder, *arguments):
    """The commands that make would run, without running any."""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "VARIANTS")}
    result = subprocess.run(["make", "-n", "-C", str(folder), *arguments], capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


def built(plan):
    """Variants whose sizes, netlists and layout the plan builds."""
    found = {}
    for kind, pattern in (("size", r"llascasizer size specs/(\S+)\.toml(?: --jobs \d+)?$"),
                          ("netlist", r"llascasizer netlist --variant (\S+)$"),
                          ("layout", r"llascasizer layout --variant (\S+)$")):
        found[kind] = sorted(re.findall(pattern, plan, re.M))
    return found


def signed_off(plan):
    return sorted(re.findall(r"^signoff run signoff/sca_channel\.toml -D variant=(\S+) ", plan, re.M))


def test_make_builds_and_signs_off_every_specification_file(project):
    plan = planned(project, "all", "signoff")
    assert built(plan) == {kind: ["zz1", "zz2"] for kind in ("size", "netlist", "layout")}
    assert signed_off(plan) == ["zz1", "zz2"]


@pytest.mark.parametrize("variants", ["zz2", "zz2 zz1 made_up"])
def test_variants_of_the_command_line_are_built_and_signed_off(project, variants):
    (project / "specs" / "made_up.toml").write_text("")
    plan = planned(project, "all", "signoff", f"VARIANTS={variants}")
    assert built(plan) == {kind: sorted(variants.split()) for kind in ("size", "netlist", "layout")}
    assert signed_off(plan) == sorted(variants.split())


def test_checks_of_the_models_take_the_same_list(project):
    plan = planned(project, "writecheck", "switchcheck", "VARIANTS=zz2")
    for command in ("writecheck", "switchcheck"):
        line = next(line for line in plan.splitlines() if f"llascasizer {command}" in line)
        assert re.findall(r"--variant (\S+)", line) == ["zz2"], line


def test_the_project_signs_off_what_it_builds():
    """In the project itself, the list is that of specs/*.toml."""
    plan = planned(ROOT, "-B", "all", "signoff")
    variants = sorted(path.stem for path in (ROOT / "specs").glob("*.toml"))
    assert built(plan)["netlist"] == variants
    assert signed_off(plan) == variants
