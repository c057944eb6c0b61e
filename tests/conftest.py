import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"

DECKS = {
    "raw_fixture.cir": [
        "tran_bin.raw", "ac_bin.raw", "tran_asc.raw", "ac_asc.raw",
        "multi_bin.raw", "multi_asc.raw", "vectors_bin.raw",
    ],
    "loopgain_two_pole.cir": ["loopgain.raw"],
    "hint_fixture.cir": ["hint_op.raw", "hint_settle.raw"],
    "model_fixture.cir": ["model_fixture.raw", "model_half.raw"],
    "noise_fixture.cir": ["noise_spectrum.raw", "noise_fixture.log"],
    "ramp_fixture.cir": ["ramp.raw"],
    "ramp_railed.cir": ["ramp_railed.raw"],
    "ramp_restart_off.cir": ["ramp_restart_off.raw"],
    "settled_fixture.cir": ["settled.raw", "settled_short.raw"],
    "load_fixture.cir": ["load.raw", "load_railed.raw"],
}

_ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)


def _run_deck(ngspice, deck, folder, env):
    try:
        result = subprocess.run(
            [ngspice, "-b", str(deck)], cwd=folder, env=env,
            capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice on {deck.name} did not finish in 60 s")
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    if result.returncode != 0:
        pytest.fail(f"ngspice on {deck.name} exited with {result.returncode}:\n{log}")
    if _ERROR_LINE.search(log):
        pytest.fail(f"ngspice on {deck.name} reported an error:\n{log}")


@pytest.fixture(scope="session")
def raw_dir(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, the raw-file and loop-gain tests cannot run")

    # HOME points at the empty run folder so that no ~/.spiceinit changes the runs.
    folder = tmp_path_factory.mktemp("raw")
    env = dict(os.environ, HOME=str(folder))

    for deck, outputs in DECKS.items():
        _run_deck(ngspice, CASES / deck, folder, env)
        missing = [name for name in outputs if not (folder / name).is_file()]
        if missing:
            pytest.fail(f"ngspice on {deck} did not write {', '.join(missing)}")
    yield folder
