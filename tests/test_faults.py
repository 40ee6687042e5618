import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def planted_faults():
    faults = []
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        with config.open("rb") as handle:
            faults += [(config.name, fault) for fault in tomllib.load(handle).get("fault", [])]
    return faults


@pytest.mark.parametrize("config, fault", planted_faults(), ids=lambda value: value.get("name", value)
                         if isinstance(value, dict) else value)
def test_fault_patch_applies_to_the_tree(config, fault, tmp_path):
    patch = ROOT / fault["patch"]
    text = patch.read_text()
    assert text.startswith("Deliberate test bug"), f"{patch.name} must say first that it is a test bug"

    targets = set(re.findall(r"^\+\+\+ b/(\S+)", text, flags=re.MULTILINE))
    assert targets, f"{patch.name} changes no file"
    for target in targets:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / target, tmp_path / target)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(tmp_path), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout, result.stdout
