"""Atomic outputs: a file appears under its final name whole, or not at all.

Each write is made to fail part-way (the producer raises after writing half, or the
rename is never reached) and the test asserts that no half-written file stands under
the final name, that no temporary file is left, and that an older file is unchanged.
No ngspice: the outputs are made from synthetic values.
"""
from __future__ import annotations

import json
import os
import signal
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from elasticdelay import atomic
from elasticdelay.atomic import TEMP_MARK, atomic_path, write_bytes_atomic, write_text_atomic

OLD = "the older file, whole\n"
NEW = "x" * 100_000 + "\n"


def _names(folder):
    return sorted(p.name for p in folder.iterdir())


@pytest.fixture
def old_file(tmp_path):
    p = tmp_path / "out.txt"
    p.write_text(OLD)
    return p


class Stop(Exception):
    pass


def _fail_rename(monkeypatch):
    def boom(*a, **k):
        raise Stop("stopped before the rename")
    monkeypatch.setattr(atomic.os, "replace", boom)


# ------------------------------------------------------------------ the module
def test_text_and_bytes_land_whole_with_no_temporary_file(tmp_path):
    p = write_text_atomic(tmp_path / "sub" / "a.md", NEW)
    q = write_bytes_atomic(tmp_path / "b.bin", b"\x00\x01" * 1000)
    assert p.read_text() == NEW and q.read_bytes() == b"\x00\x01" * 1000
    assert _names(tmp_path) == ["b.bin", "sub"] and _names(tmp_path / "sub") == ["a.md"]


def test_a_new_file_gets_the_umask_mode_and_a_replaced_one_keeps_its_mode(tmp_path):
    mask = os.umask(0o022)
    try:
        p = write_text_atomic(tmp_path / "a.txt", "1")
        assert p.stat().st_mode & 0o777 == 0o644
        os.chmod(p, 0o600)
        write_text_atomic(p, "2")
        assert p.stat().st_mode & 0o777 == 0o600 and p.read_text() == "2"
    finally:
        os.umask(mask)


def test_producer_raising_half_way_leaves_the_old_file_and_no_temporary(old_file):
    with pytest.raises(Stop):
        with atomic_path(old_file) as tmp:
            assert tmp.parent == old_file.parent and TEMP_MARK in tmp.name
            with open(tmp, "w") as f:
                f.write(NEW[: len(NEW) // 2])
            raise Stop("the producer failed half-way")
    assert old_file.read_text() == OLD
    assert _names(old_file.parent) == ["out.txt"]


def test_producer_raising_half_way_leaves_no_file_when_there_was_none(tmp_path):
    with pytest.raises(Stop):
        with atomic_path(tmp_path / "new.txt") as tmp:
            tmp.write_text(NEW[:10])
            raise Stop("half")
    assert _names(tmp_path) == []


@pytest.mark.parametrize("write", [
    lambda p: write_text_atomic(p, NEW),
    lambda p: write_bytes_atomic(p, NEW.encode()),
], ids=["text", "bytes"])
def test_rename_never_reached_leaves_the_old_file_and_no_temporary(old_file, monkeypatch, write):
    _fail_rename(monkeypatch)
    with pytest.raises(Stop):
        write(old_file)
    assert old_file.read_text() == OLD
    assert _names(old_file.parent) == ["out.txt"]


def test_a_keyboard_interrupt_mid_write_cleans_up(old_file):
    with pytest.raises(KeyboardInterrupt):
        with atomic_path(old_file) as tmp:
            tmp.write_text("half")
            raise KeyboardInterrupt
    assert old_file.read_text() == OLD and _names(old_file.parent) == ["out.txt"]


def test_a_writer_that_writes_nothing_is_an_error_and_leaves_nothing(old_file):
    with pytest.raises(FileNotFoundError, match="left no file"):
        with atomic_path(old_file) as tmp:
            tmp.unlink()
    assert old_file.read_text() == OLD and _names(old_file.parent) == ["out.txt"]


def test_temporary_names_keep_the_suffix_and_differ(tmp_path):
    with atomic_path(tmp_path / "h.png") as a, atomic_path(tmp_path / "h.png") as b:
        assert a.suffix == ".png" and b.suffix == ".png" and a != b
        assert a.name.startswith(".h.png.")
        a.write_bytes(b"1")
        b.write_bytes(b"2")
    assert _names(tmp_path) == ["h.png"]


_STOPPED_WRITER = r"""
import signal
import sys
from elasticdelay.atomic import atomic_path
# Ctrl-C's default in Python (KeyboardInterrupt), also when this process was started
# with SIGINT ignored (a job put in the background by a shell without job control)
signal.signal(signal.SIGINT, signal.default_int_handler)
with atomic_path(sys.argv[1]) as tmp:
    with open(tmp, "w") as f:
        f.write("half of a new file")
        f.flush()
        print("half written", flush=True)
        sys.stdin.readline()          # wait here until the test stops the process
        f.write(" and the rest")
"""


@pytest.mark.parametrize("sig", [signal.SIGINT, signal.SIGKILL], ids=["SIGINT", "SIGKILL"])
def test_a_process_stopped_mid_write_leaves_the_old_file_under_the_final_name(old_file, sig):
    proc = subprocess.Popen([sys.executable, "-c", _STOPPED_WRITER, str(old_file)],
                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True)
    try:
        assert proc.stdout.readline().strip() == "half written"
        proc.send_signal(sig)
        proc.communicate()
    finally:
        if proc.poll() is None:
            proc.kill()
            proc.wait()
    assert proc.returncode != 0
    assert old_file.read_text() == OLD
    left = [n for n in _names(old_file.parent) if n != "out.txt"]
    if sig == signal.SIGINT:
        assert left == []  # KeyboardInterrupt: the temporary file is removed
    else:
        # a kill no process can see leaves its dot-named temporary file; never a file
        # under the final name
        assert len(left) == 1 and left[0].startswith(".out.txt.") and TEMP_MARK in left[0]


# ------------------------------------------------------------------ the outputs of a run
def _synthetic_library():
    from test_liberty_writer import inv_library
    return inv_library()


def test_liberty_write_stopped_before_the_rename_leaves_the_older_library(tmp_path, monkeypatch):
    from elasticdelay.liberty.writer import write_liberty
    path = write_liberty(_synthetic_library(), tmp_path / "lib.lib")
    before = path.read_bytes()
    path.write_bytes(before + b"/* older */\n")
    _fail_rename(monkeypatch)
    with pytest.raises(Stop):
        write_liberty(_synthetic_library(), path)
    assert path.read_bytes() == before + b"/* older */\n"
    assert _names(tmp_path) == ["lib.lib"]


def test_liberty_text_failing_writes_nothing(tmp_path, monkeypatch):
    from elasticdelay.liberty import writer

    def boom(lib):
        raise Stop("the text producer failed")
    monkeypatch.setattr(writer, "liberty_text", boom)
    with pytest.raises(Stop):
        writer.write_liberty(_synthetic_library(), tmp_path / "lib.lib")
    assert _names(tmp_path) == []


def _state(out):
    return SimpleNamespace(out=out, verdicts=[], not_run=[], left_out=[], gate=None,
                           figures={"run": {"command": "elasticdelay run", "result": "r"}})


def test_report_and_figures_stopped_before_the_rename_leave_the_older_pair(tmp_path, monkeypatch):
    from elasticdelay.report import write_report
    write_report(_state(tmp_path))
    old_md = (tmp_path / "report.md").read_text()
    old_js = (tmp_path / "figures.json").read_text()
    st = _state(tmp_path)
    st.figures["run"]["command"] = "elasticdelay run --changed"
    _fail_rename(monkeypatch)
    with pytest.raises(Stop):
        write_report(st)
    assert (tmp_path / "report.md").read_text() == old_md
    assert (tmp_path / "figures.json").read_text() == old_js
    assert _names(tmp_path) == ["figures.json", "report.md"]


def test_figures_failing_to_serialise_leave_the_older_report(tmp_path):
    from elasticdelay.report import write_report
    write_report(_state(tmp_path))
    old_md = (tmp_path / "report.md").read_text()
    st = _state(tmp_path)
    st.figures["bad"] = {1.5j: "a key json can't write"}
    with pytest.raises(TypeError):
        write_report(st)
    assert (tmp_path / "report.md").read_text() == old_md
    assert json.loads((tmp_path / "figures.json").read_text())["run"]["result"] == "r"
    assert _names(tmp_path) == ["figures.json", "report.md"]


def test_sdc_stopped_before_the_rename_leaves_the_older_sdc(tmp_path, monkeypatch):
    from elasticdelay.sta import write_sdc
    p = write_sdc(tmp_path / "a.sdc", 0.1, 0.005, time_unit="ns", cap_unit="pF")
    old = p.read_text()
    _fail_rename(monkeypatch)
    with pytest.raises(Stop):
        write_sdc(p, 0.2, 0.01, time_unit="ns", cap_unit="pF")
    assert p.read_text() == old and _names(tmp_path) == ["a.sdc"]


def _correlation_results():
    from elasticdelay.correlate import VariantResult, medians_of
    from elasticdelay.liberty.tables import TABLES
    s = np.array([0.01, 0.1, 1.0])
    c = np.array([0.001, 0.01, 0.1])
    ours = {t: np.outer(s, c) + 0.01 for t in TABLES}
    rel = {t: np.full_like(v, -0.05) for t, v in ours.items()}
    return {"plain": VariantResult("plain", "synthetic", s, c, 1.8, 25.0, ours, rel,
                                   medians_of(rel))}


def test_correlation_outputs_stopped_before_the_rename_leave_nothing_new(tmp_path, monkeypatch):
    from elasticdelay.correlate import write_report
    res = _correlation_results()
    files = write_report(res, tmp_path)
    old = {p.name: p.read_bytes() for p in tmp_path.iterdir()}
    assert any(n.endswith(".png") for n in old)
    _fail_rename(monkeypatch)
    with pytest.raises(Stop):
        write_report(res, tmp_path)
    assert {p.name: p.read_bytes() for p in tmp_path.iterdir()} == old
    assert sorted(old) == sorted(p.name for p in files.values())
