"""The command line: its steps exist, a wrong kit fails clearly, the unmet list prints."""
import subprocess
import sys

from conftest import REPO


def run(*args, **kw):
    return subprocess.run([sys.executable, "-m", "elasticdelay", *args], capture_output=True,
                          text=True, **kw)


def test_subcommands_are_listed():
    r = run("--help")
    assert r.returncode == 0
    for step in ("run", "header", "characterise", "liberty", "unmet", "unseen", "reference",
                 "chain", "ring", "yosys", "correlate"):
        assert step in r.stdout


def test_wrong_kit_fails_with_a_clear_message():
    r = run("--kit", "nokit", "header")
    assert r.returncode == 2 and "nokit" in r.stderr


def test_header_prints_the_kit_values():
    r = run("header")
    assert r.returncode == 0
    assert "slew_derate_from_library: 1.0" in r.stdout


def test_unmet_prints_the_list():
    r = run("unmet")
    assert r.returncode == 0
    assert r.stdout.strip() == (REPO / "UNMET.md").read_text().strip()


def test_liberty_from_a_missing_model_fails(tmp_path):
    r = run("liberty", "--model", str(tmp_path / "none.json"), "--corner", "1.2,55",
            "--out", str(tmp_path / "x.lib"))
    assert r.returncode != 0 and not (tmp_path / "x.lib").exists()
