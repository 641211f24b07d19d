"""Planted faults of the configurations"""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = sorted((ROOT / "signoff").glob("*.toml"))
HEADER = "Deliberate test bug:"


def fault_patches():
    """Every patch that a [[fault]] entry names, with its configuration."""
    patches = []
    for configuration in CONFIGURATIONS:
        entries = tomllib.loads(configuration.read_text()).get("fault", [])
        patches += [(configuration.name, entry["patch"]) for entry in entries if "patch" in entry]
    return patches


def header_lines(text):
    """The lines ahead of the first file of a patch, or ValueError if it has no such lines or no file."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("diff --git ")), None)
    if start is None:
        raise ValueError("no diff in the patch")
    header = [line for line in lines[:start] if line.strip()]
    if not header or not header[0].startswith(HEADER):
        raise ValueError(f"the patch does not begin with '{HEADER}'")
    return header


def applies(patch, root=ROOT):
    """Whether git would apply the patch to the tree as it stands."""
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=root, capture_output=True, text=True)
    return done.returncode == 0


# configurations
def test_configurations_name_faults():
    assert CONFIGURATIONS, "no configuration in signoff/"
    assert fault_patches(), "no [[fault]] patch in signoff/*.toml"


# each planted patch
@pytest.mark.parametrize("configuration, patch", fault_patches())
def test_patch_begins_with_the_test_bug_lines(configuration, patch):
    print(f"{configuration}: {patch}")
    header = header_lines((ROOT / patch).read_text())
    assert len(" ".join(header)) > len(HEADER) + 20, "the header does not say what the patch changes"


@pytest.mark.parametrize("configuration, patch", fault_patches())
def test_patch_applies_to_the_tree(configuration, patch):
    print(f"{configuration}: git apply --check {patch}")
    assert applies(ROOT / patch), f"{patch} does not apply to the present tree"


# the checks themselves
def test_header_missing_is_refused():
    with pytest.raises(ValueError):
        header_lines("diff --git a/x b/x\n--- a/x\n+++ b/x\n")


def test_header_in_the_wrong_words_is_refused():
    with pytest.raises(ValueError):
        header_lines("A test bug that swaps two nets.\n\ndiff --git a/x b/x\n")


def test_text_without_a_diff_is_refused():
    with pytest.raises(ValueError):
        header_lines(f"{HEADER} one net swapped, and nothing more.\n")


def test_stale_patch_does_not_apply(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\nr1 a b 1k\n.end\n")
    patch = tmp_path / "stale.patch"
    patch.write_text(f"{HEADER} r1 is made 2k.\n\n"
                     "diff --git a/deck.sp b/deck.sp\n--- a/deck.sp\n+++ b/deck.sp\n"
                     "@@ -1,3 +1,3 @@\n * deck\n-r1 a b 10k\n+r1 a b 2k\n .end\n")
    assert not applies(patch, tmp_path)
    patch.write_text(patch.read_text().replace("-r1 a b 10k", "-r1 a b 1k"))
    assert applies(patch, tmp_path)
