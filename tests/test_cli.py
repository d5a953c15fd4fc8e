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


# ------------------------------------------------------------------ bad input
# Each mistake a new user makes gets one line on stderr naming the input and how it
# should look, exit 2, and no traceback.  Where the input is checked before anything
# runs, the made-up kit `nokit` stands behind it: were the check missing, the command
# would stop on the kit instead (and the test fails on the missing name), never start
# a run.
import json
import os
from types import SimpleNamespace

import numpy as np
import pytest


def run_env(*args, **env):
    return run(*args, env={**os.environ, **env})


def assert_one_line_error(r, *names):
    assert r.returncode == 2, (r.returncode, r.stdout, r.stderr)
    assert "Traceback" not in r.stderr, r.stderr
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1, r.stderr
    for n in names:
        assert n in lines[0], (n, lines[0])
    return lines[0]


@pytest.mark.parametrize("args", [
    ("run", "--corner", "abc"),
    ("run", "--corner", "1.2"),
    ("run", "--corner", "1.2,55,3"),
    ("run", "--corner", "nan,55"),
    ("unseen", "--corner", "1.2;55"),
    ("liberty", "--model", "m.json", "--corner", "abc", "--out", "x.lib"),
], ids=["word", "one_number", "three_numbers", "nan", "semicolon", "liberty"])
def test_a_corner_that_is_not_v_comma_t(args):
    line = assert_one_line_error(run("--kit", "nokit", *args), "--corner", repr(args[args.index("--corner") + 1]))
    assert "V,T" in line and "e.g. 1.2,55" in line
    assert "_corner" not in line  # no internal function name


@pytest.mark.parametrize("cmd, corner", [
    ("run", "2.5,55"), ("run", "1.2,150"), ("run", "0.5,-40"), ("ring", "1.85,25"),
])
def test_a_corner_outside_the_fitted_range(cmd, corner):
    line = assert_one_line_error(run("--kit", "nokit", cmd, "--corner", corner),
                                 f"--corner {corner}", "outside the fitted range")
    assert "0.9..1.8 V" in line and "-30..120 C" in line


@pytest.mark.parametrize("args, shown", [
    (("--jobs", "-1", "run"), "-1 workers"),
    (("--jobs", "0", "run"), "0 workers"),
    (("--jobs", "abc", "run"), "'abc'"),
    (("run", "--jobs", "0"), "0 workers"),
    (("characterise", "--jobs", "-1"), "-1 workers"),
    (("unseen", "--jobs", "2.5"), "'2.5'"),
], ids=["minus_one", "zero", "word", "zero_after_step", "characterise", "fraction"])
def test_jobs_below_one_or_not_a_whole_number(args, shown):
    line = assert_one_line_error(run("--kit", "nokit", *args), "--jobs", shown)
    assert "at least 1" in line


@pytest.mark.parametrize("value, shown", [("abc", "'abc'"), ("0", "0 workers"),
                                          ("-3", "-3 workers"), (" ", "' '")],
                         ids=["word", "zero", "negative", "blank"])
@pytest.mark.parametrize("cmd", ["run", "characterise", "chain"])
def test_elasticdelay_jobs_below_one_or_not_a_whole_number(value, shown, cmd):
    r = run_env("--kit", "nokit", cmd, ELASTICDELAY_JOBS=value)
    line = assert_one_line_error(r, f"ELASTICDELAY_JOBS={value}", shown)
    assert "at least 1" in line


def test_jobs_given_on_the_command_line_stand_before_the_environment():
    # --jobs 2 is used, so the bad ELASTICDELAY_JOBS is not read: the kit is what stops
    r = run_env("--kit", "nokit", "--jobs", "2", "header", ELASTICDELAY_JOBS="abc")
    assert_one_line_error(r, "nokit")


def test_work_pointing_at_a_file(tmp_path):
    f = tmp_path / "afile"
    f.write_text("x")
    assert_one_line_error(run("--kit", "nokit", "--work", str(f), "run"),
                          f"--work {f}", "is a file, not a folder")
    assert_one_line_error(run("--kit", "nokit", "characterise", "--work", str(f / "sub")),
                          f"--work {f / 'sub'}", f"{f} is a file")
    assert_one_line_error(run_env("--kit", "nokit", "unseen", ELASTICDELAY_WORK=str(f)),
                          f"ELASTICDELAY_WORK={f}", "is a file")
    assert f.read_text() == "x"


def test_out_pointing_at_a_file(tmp_path):
    f = tmp_path / "afile"
    f.write_text("x")
    assert_one_line_error(run("--kit", "nokit", "run", "--out", str(f)), f"--out {f}", "is a file")
    assert_one_line_error(run("liberty", "--model", "m", "--corner", "1.2,55", "--out", str(tmp_path)),
                          f"--out {tmp_path}", "is a folder")


def test_an_unknown_step_to_skip():
    assert_one_line_error(run("--kit", "nokit", "run", "--skip", "ring,rign"), "--skip ring,rign",
                          "rign", "characterise, unseen, eq2, liberty")


def test_an_unknown_cell():
    assert_one_line_error(run("--kit", "nokit", "characterise", "--cell", "INV_X9"), "--cell",
                          "INV_X9", "INV_X1")


def test_sample_levels_that_are_not_numbers_or_do_not_increase():
    assert_one_line_error(run("--kit", "nokit", "characterise", "--vdd-levels", "0.9,x"),
                          "--vdd-levels", "'0.9,x'", "comma-separated")
    assert_one_line_error(run("--kit", "nokit", "characterise", "--temps", "20,-30"),
                          "--temps", "strictly increasing")
    assert_one_line_error(run("--kit", "nokit", "characterise", "--loads", "0,0.1"),
                          "--loads", "above zero")


def test_a_sample_the_model_form_cannot_be_fitted_on():
    """Too few levels on an axis for the form (the spline: two; the quadratic: three
    supplies and three temperatures), or a supply at or below the spline's V0: one
    line naming the input, exit 2, before anything runs (`nokit` stands behind it: it
    once ran every point and then stopped with a traceback in the fit).  One level more
    is accepted by the check (the command then stops on the made-up kit)."""
    for args, names in [
            (("--slews", "0.05"), ("--slews 0.05", "spline", "2 slew")),
            (("--loads", "0.005"), ("--loads 0.005", "2 load")),
            (("--temps", "45"), ("--temps 45", "2 temperature")),
            (("--vdd-levels", "1.2"), ("--vdd-levels 1.2", "2 supply")),
            (("--form", "quadratic", "--vdd-levels", "1.1,1.4"),
             ("--vdd-levels 1.1,1.4", "quadratic", "3 supply")),
            (("--form", "quadratic", "--temps", "20,70"), ("--temps 20,70", "3 temperature")),
            (("--vdd-levels", "0.5,1.2"), ("--vdd-levels 0.5,1.2", "above 0.5 V"))]:
        assert_one_line_error(run("--kit", "nokit", "characterise", *args), *names)
    for args in (("--slews", "0.02,0.05"), ("--form", "quadratic", "--vdd-levels", "1.1,1.2,1.4",
                                            "--temps", "20,45,70"), ("--vdd-levels", "0.51,1.2")):
        r = run("--kit", "nokit", "characterise", *args)
        assert r.returncode == 2 and "nokit" in r.stderr, (args, r.stderr)


def test_job_steps_of_the_command_line_are_the_jobs():
    from elasticdelay import cli, main_job
    assert cli.JOB_STEPS == main_job.STEPS
    assert set(cli.STEP_COMMANDS) < set(main_job.STEPS)


# ------------------------------------------------------------------ model files
V_LEVELS = (0.9, 1.35, 1.8)
T_LEVELS = (-30.0, 45.0, 120.0)
SLEWS = (0.01, 0.1, 1.0)
LOADS = (0.001, 0.01, 0.1)


def make_model_file(path, flavour="std", sign=1.0, v_levels=V_LEVELS, t_levels=T_LEVELS,
                    form="spline"):
    """A model file of INV_X1 from made-up samples (no simulation): every table value a
    formula in (V, T, slew, load), times `sign`; pin capacitances above zero.  The only
    place these tests make a model: the shipped form, or the specification's."""
    from elasticdelay.fit.model_file import save_model
    from elasticdelay.fit.vt_quadratic import fit_model
    from elasticdelay.fit.vt_spline import build_model
    from elasticdelay.liberty.tables import TABLES
    V, T, S, C = np.meshgrid(v_levels, t_levels, SLEWS, LOADS, indexing="ij")
    scale = (1.8 / V) ** 1.3 * (1 + 0.002 * (T - 25))
    base = {"cell_rise": 0.02 + 0.2 * S + 6.0 * C, "cell_fall": 0.015 + 0.15 * S + 4.0 * C,
            "rise_transition": 0.01 + 0.3 * S + 10.0 * C,
            "fall_transition": 0.008 + 0.25 * S + 8.0 * C}
    samples = {t: sign * scale * base[t] for t in TABLES}
    Vc, Tc = np.meshgrid(v_levels, t_levels, indexing="ij")
    caps = {"rise_capacitance": 0.0017 * (1 + 0.01 * Vc + 0 * Tc),
            "fall_capacitance": 0.0016 * (1 + 0.01 * Vc + 0 * Tc)}
    if form == "spline":
        m = build_model("INV_X1", flavour, "A", "Y", "negative_unate", v_levels, t_levels,
                        SLEWS, LOADS, samples, caps, index_1=SLEWS, index_2=LOADS)
    else:
        m = fit_model("INV_X1", flavour, "A", "Y", "negative_unate", v_levels, t_levels,
                      SLEWS, LOADS, samples, caps)
    save_model(m, path)
    return path


def liberty_cmd(tmp_path, *models, corner="1.2,55"):
    out = tmp_path / "out" / "x.lib"
    args = ["liberty", "--corner", corner, "--out", str(out)]
    for m in models:
        args += ["--model", str(m)]
    return run(*args), out


def test_a_good_model_file_writes_a_liberty(tmp_path):
    m = make_model_file(tmp_path / "INV_X1_std.model.json.gz")
    r, out = liberty_cmd(tmp_path, m)
    assert r.returncode == 0, r.stderr
    assert out.is_file() and "cell (\"INV_X1\")" in out.read_text()
    assert sorted(p.name for p in out.parent.iterdir()) == ["x.lib"]


def test_a_missing_model_file(tmp_path):
    r, out = liberty_cmd(tmp_path, tmp_path / "none.model.json.gz")
    assert_one_line_error(r, f"--model {tmp_path / 'none.model.json.gz'}", "missing",
                          "elasticdelay characterise")
    assert not out.parent.exists()


@pytest.mark.parametrize("name, content", [
    ("text.model.json", b"this is not json"),
    ("empty.model.json", b""),
    ("other.model.json", json.dumps({"cell": "INV_X1"}).encode()),
    ("garbled.model.json.gz", b"\x1f\x8b\x08\x00garbled"),
    ("plain_in_gz.model.json.gz", b"{}"),
    ("list.model.json", b"[1, 2, 3]"),
], ids=["text", "empty", "keys_missing", "garbled_gzip", "not_gzip", "json_list"])
def test_a_file_that_is_not_a_model_file(tmp_path, name, content):
    p = tmp_path / name
    p.write_bytes(content)
    r, out = liberty_cmd(tmp_path, p)
    assert_one_line_error(r, f"--model {p}", "what `elasticdelay characterise` writes")
    assert not out.exists()


def test_model_files_of_two_flavours(tmp_path):
    a = make_model_file(tmp_path / "INV_X1_std.model.json.gz", flavour="std")
    b = make_model_file(tmp_path / "INV_X1_lvt.model.json.gz", flavour="lvt")
    r, out = liberty_cmd(tmp_path, a, b)
    assert_one_line_error(r, "--model", "one flavour", "lvt", "std", str(a), str(b))
    assert not out.exists()


def test_a_corner_outside_the_models_fitted_range(tmp_path):
    m = make_model_file(tmp_path / "m.model.json.gz", v_levels=(1.0, 1.2, 1.4),
                        t_levels=(0.0, 25.0, 50.0))
    for corner in ("1.6,25", "1.2,80", "0.9,-30"):
        r, out = liberty_cmd(tmp_path, m, corner=corner)
        assert_one_line_error(r, f"--corner {corner}", str(m), "1..1.4 V", "0..50 C")
        assert not out.exists()


def test_a_model_whose_tables_come_out_negative(tmp_path):
    m = make_model_file(tmp_path / "neg.model.json.gz", sign=-1.0)
    r, out = liberty_cmd(tmp_path, m)
    line = assert_one_line_error(r, f"--model {m}", "tt_055C_1v20", "INV_X1", "A->Y",
                                 "not written")
    assert "at or below zero" in line or "falls as the load grows" in line
    assert not out.exists()
    assert not out.parent.exists() or list(out.parent.iterdir()) == []


@pytest.mark.parametrize("form", ["spline", "quadratic"])
@pytest.mark.parametrize("change", ["times 1000", "negated"])
def test_a_model_file_changed_after_it_was_written_fails_its_digest(tmp_path, form, change):
    """A model file whose values (or coefficients) were multiplied by 1000 or negated
    in the file: one line naming the file and its digest, exit 2, no Liberty."""
    import gzip
    import json
    m = make_model_file(tmp_path / "m.model.json.gz", form=form)
    doc = json.loads(gzip.decompress(m.read_bytes()))
    key = "values" if form == "spline" else "coefs"
    for name, arr in doc["model"][key].items():
        a = np.asarray(arr, float)
        doc["model"][key][name] = (a * 1000 if change == "times 1000" else -a).tolist()
    m.write_bytes(gzip.compress(json.dumps(doc).encode()))
    r, out = liberty_cmd(tmp_path, m)
    assert_one_line_error(r, str(m), "digest")
    assert not out.exists()


def test_the_specifications_form_writes_a_liberty_too(tmp_path):
    m = make_model_file(tmp_path / "q.model.json.gz", form="quadratic")
    r, out = liberty_cmd(tmp_path, m)
    assert r.returncode == 0, r.stderr
    assert out.exists()


# ------------------------------------------------------------------ bugs keep their traceback
def test_an_internal_error_keeps_its_traceback():
    code = ("import sys\n"
            "from elasticdelay import cli, commands\n"
            "def boom(*a, **k):\n"
            "    raise RuntimeError('a bug, not an input')\n"
            "commands.cmd_header = boom\n"
            "sys.exit(cli.main(['header']))\n")
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert r.returncode == 1
    assert "Traceback" in r.stderr and "RuntimeError: a bug, not an input" in r.stderr


def test_an_unexpected_error_reading_a_model_keeps_its_traceback(tmp_path, monkeypatch):
    from elasticdelay import cli, pipeline

    def boom(path):
        raise ZeroDivisionError("a bug in the reader")
    monkeypatch.setattr(pipeline, "load_model", boom)
    with pytest.raises(ZeroDivisionError):
        cli.main(["liberty", "--model", str(tmp_path / "m"), "--corner", "1.2,55",
                  "--out", str(tmp_path / "x.lib")])


# ------------------------------------------------------------------ --sample
@pytest.mark.parametrize("sample", ["nosuch", "", "CI"])
def test_a_bad_sample_name_is_one_line_and_exit_2(sample, capsys, tmp_path):
    from elasticdelay import cli
    rc = cli.main(["run", "--sample", sample, "--out", str(tmp_path / "o"),
                   "--work", str(tmp_path / "w")])
    err = capsys.readouterr().err.strip()
    assert rc == 2 and len(err.splitlines()) == 1
    assert "--sample" in err and "unknown sample" in err, err


def test_an_arc_state_the_cell_does_not_have(tmp_path):
    """characterise --arc names one of the cell's arc-states by its label; another label
    (a state that is not the cell's, or a pin of another cell) is one line, exit 2,
    naming it and the cell's arc-states, before anything runs."""
    for label in ("S->Y [A0=1 A1=1]", "A->Y"):
        r = run("characterise", "--cell", "MUX2_X1", "--arc", label, "--out", str(tmp_path))
        assert r.returncode == 2, r.stderr
        lines = r.stderr.strip().splitlines()
        assert len(lines) == 1 and repr(label) in lines[0] and "S->Y [A0=0 A1=1]" in lines[0]
        assert not (tmp_path / "models").exists()


def test_run_help_names_every_flavour_of_the_main_job():
    r = run("run", "--help")
    assert r.returncode == 0
    text = " ".join(r.stdout.split())
    for word in ("std", "lvt", "hvt", "g5v0d10v5"):
        assert word in text
    assert "INV X1 std" not in text


def test_characterise_defaults_to_the_flavours_own_family():
    """characterise's sample defaults are the flavour's family's: the g5v0d10v5
    inverter at its own 2.5-5.0 V supplies and slews, a 1.8 V flavour at the 1.8 V
    family's; a level given on the command line stands."""
    from elasticdelay import config
    from elasticdelay.cli import _grid, parser
    g5 = _grid(parser().parse_args(["characterise", "--cell", "INV_X1_5V0",
                                    "--flavour", "g5v0d10v5"]))
    fam = config.family_of("g5v0d10v5")
    assert g5["v_levels"] == tuple(fam.fit_vdd) and g5["slews"] == tuple(fam.sim_slews)
    assert g5["v_levels"][-1] == 5.0 and g5["v_levels"] != tuple(config.FIT_VDD)
    std = _grid(parser().parse_args(["characterise", "--cell", "MUX2_X1", "--flavour", "std"]))
    assert std["v_levels"] == tuple(config.FIT_VDD) and std["loads"] == tuple(config.SIM_LOADS)
    # hvt: the family's supplies and its own (config.FLAVOUR_EXTRA_VDD)
    hvt = _grid(parser().parse_args(["characterise", "--cell", "MUX2_X1", "--flavour", "hvt"]))
    assert hvt["v_levels"] == tuple(config.family_of("hvt").fit_vdd) != tuple(config.FIT_VDD)
    assert hvt["loads"] == tuple(config.SIM_LOADS)
    given = _grid(parser().parse_args(["characterise", "--flavour", "g5v0d10v5",
                                       "--vdd-levels", "3,4"]))
    assert given["v_levels"] == (3.0, 4.0) and given["t_levels"] == tuple(fam.fit_temp)


def test_a_cell_not_built_in_the_flavour_is_one_line():
    """A cell given with a flavour that does not build it (a 1.8 V cell in the
    g5v0d10v5 flavour, the 5 V inverter in a 1.8 V one) is one line naming the cell's
    flavours, exit 2, before anything runs (`nokit` behind it; it once ended in a
    KeyError traceback).  The cell in its own flavour passes the check."""
    assert_one_line_error(run("--kit", "nokit", "characterise", "--cell", "NAND2_X1",
                              "--flavour", "g5v0d10v5"),
                          "NAND2_X1", "g5v0d10v5", "its flavours are std, lvt, hvt")
    assert_one_line_error(run("--kit", "nokit", "characterise", "--cell", "INV_X1_5V0",
                              "--flavour", "std"), "INV_X1_5V0", "its flavours are g5v0d10v5")
    r = run("--kit", "nokit", "characterise", "--cell", "INV_X1_5V0", "--flavour", "g5v0d10v5")
    assert r.returncode == 2 and "nokit" in r.stderr, r.stderr


class _Stop(Exception):
    """Raised by a stub to end a command once the call it stands for is seen."""


def test_characterise_resolves_the_family_once(monkeypatch, tmp_path):
    """Along `characterise` (command line, command, build_models and the steps below it)
    the flavour's family is looked up once, where the command starts, and that object is
    passed on: the look-ups counted, with the ngspice steps replaced by stubs that record
    what they were given (no simulation)."""
    from elasticdelay import characterise as ch, commands, config
    from elasticdelay.cells import get_cell
    from elasticdelay.cli import main
    calls, seen = [], {}
    real = config.family_of
    monkeypatch.setattr(config, "family_of", lambda f: calls.append(f) or real(f))

    def drivers(*a, **k):
        seen["drivers"] = k
        return {}

    def arc(*a, **k):
        seen["arc"] = {"family": a[-1]}          # arc_work(..., driver, family)
        raise _Stop

    monkeypatch.setattr(ch, "drivers_at", drivers)
    monkeypatch.setattr(ch, "arc_work", arc)

    def cmd(kit, cell, flavour, out, grid, jobs, work, family=None):
        seen["family"] = family
        grid = dict(grid)
        form = grid.pop("form")
        with pytest.raises(_Stop):
            ch.build_models(None, get_cell(cell), flavour, SimpleNamespace(name="sky130A"),
                            None, form=form, family=family, **grid)
        return 0

    monkeypatch.setattr(commands, "cmd_characterise", cmd)
    assert main(["characterise", "--cell", "INV_X1_5V0", "--flavour", "g5v0d10v5",
                 "--out", str(tmp_path)]) == 0
    assert calls == ["g5v0d10v5"], calls
    assert seen["family"].name == "5v0"
    assert seen["drivers"]["family"] is seen["family"] and seen["arc"]["family"] is seen["family"]
