# ------------------------------------------------------------------------
# test_versions.py   ortools and klayout as pinned in pyproject.toml
# ------------------------------------------------------------------------

from importlib import metadata

import pytest

from assuredgates import versions
from assuredgates.versions import VersionError

REAL = metadata.version


# ---- installed against pins ----------------------------------------------

def test_installed_match_pins():
    assert versions.check() == versions.pins()


@pytest.mark.parametrize("package", versions.PINNED)
def test_other_version_fails(monkeypatch, package):
    monkeypatch.setattr(metadata, "version",
                        lambda name: "0.0.1" if name == package else REAL(name))
    with pytest.raises(VersionError, match=f"{package} 0.0.1 is installed"):
        versions.check()


# ---- pyproject -----------------------------------------------------------

@pytest.mark.parametrize("ortools", ["ortools", "ortools>=9.15", "ortools==9.*"])
def test_unpinned_dependency_fails(tmp_path, ortools):
    pyproject = tmp_path / "pyproject.toml"
    pyproject.write_text(f'[project]\ndependencies = ["{ortools}", "klayout==0.30.12"]\n')
    with pytest.raises(VersionError, match="not pinned with =="):
        versions.check(pyproject)


def test_missing_pyproject_fails(tmp_path):
    with pytest.raises(VersionError, match="can't read the pins"):
        versions.pins(tmp_path / "pyproject.toml")
