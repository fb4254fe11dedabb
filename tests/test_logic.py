# Logic and reset bench tests

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench", "benches/logic.py")
NSEL_0 = next(case for case in logic.cases() if case.name == "nsel_0")


def test_known_run_matches_model():
    print("logic: a recorded run of nsel_0 agrees with the model")
    run = logic.parse((CASES / "logic_nsel_0.log").read_text())
    assert run.result == (15, 2, 0, 1029, 1, 0)
    problems, exact = logic.check(NSEL_0, run)
    assert problems == []
    assert exact


def test_count_two_off_fails():
    text = (CASES / "logic_nsel_0.log").read_text().replace("count 1040", "count 1038")
    problems, _ = logic.check(NSEL_0, logic.parse(text))
    assert any(problem.startswith("counts") for problem in problems)


def test_one_count_off_passes_res_but_not_code():
    text = (CASES / "logic_nsel_0.log").read_text()
    problems, exact = logic.check(NSEL_0, logic.parse(text.replace("res 2 ", "res 3 ")))
    assert problems == [] and not exact
    problems, _ = logic.check(NSEL_0, logic.parse(text.replace("result code 15", "result code 14")))
    assert any(problem.startswith("code") for problem in problems)


def test_wrong_sat_and_dout_fail():
    text = (CASES / "logic_nsel_0.log").read_text()
    problems, _ = logic.check(NSEL_0, logic.parse(text.replace("sat 0", "sat 1")))
    assert any(problem.startswith("sat") for problem in problems)
    problems, _ = logic.check(NSEL_0, logic.parse(text.replace("dout 1029", "dout 1031")))
    assert any(problem.startswith("dout") for problem in problems)


def test_missing_result_or_window_fails():
    text = (CASES / "logic_nsel_0.log").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("result"))
    problems, _ = logic.check(NSEL_0, logic.parse(cut))
    assert problems
    lines = text.splitlines()
    cut = "\n".join(lines[:3] + lines[5:])
    problems, _ = logic.check(NSEL_0, logic.parse(cut))
    assert problems


def test_reset_restarts_the_record():
    text = "open at 1.0 ns code 16 cal 1 phase 0.5\nreset at 2.0 ns\n" + (CASES / "logic_nsel_0.log").read_text()
    run = logic.parse(text)
    assert len(run.opens) == 7


def test_benches_fail_without_simulator(tmp_path):
    print("logic, reset: a missing iverilog stops the bench with an error")
    for bench in ("benches/logic.py", "benches/reset.py"):
        completed = subprocess.run([sys.executable, str(ROOT / bench)], capture_output=True, text=True,
                                   env={"PATH": "/nonexistent", "SIGNOFF_DIR": str(tmp_path)})
        assert completed.returncode != 0
        assert "= 0" not in completed.stdout


def test_benches_fail_without_kit_models(tmp_path):
    print("logic, reset: a kit without its cell models stops the bench with an error")
    for bench in ("benches/logic.py", "benches/reset.py"):
        environment = dict(os.environ, PDK_ROOT=str(tmp_path / "no_kit"), SIGNOFF_DIR=str(tmp_path))
        completed = subprocess.run([sys.executable, str(ROOT / bench)], capture_output=True, text=True,
                                   env=environment)
        assert completed.returncode != 0
        assert "missing kit model" in completed.stderr
        assert "= 0" not in completed.stdout
