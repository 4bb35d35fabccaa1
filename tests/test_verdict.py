import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIGNED = "signoff/arrays.toml"
OPEN = "signoff/ota.toml"

LAST_LINES = {
    "pass": "SIGNOFF PASS {name}: 7 passed; not applicable: lock, goals",
    "open": "SIGNOFF OPEN {name} (not signed off): 3 passed; open: spec",
    "fail": "SIGNOFF FAIL {name} (not signed off): 6 passed; failed: spec",
    "error": "SIGNOFF ERROR {name} (not signed off): the configuration can't be read",
    "partial": "SIGNOFF PARTIAL {name} (not signed off): 1 passed; not run: lock, drc",
}


def verdict(config, log):
    result = subprocess.run(
        ["make", "--no-print-directory", "--silent", "verdict", f"CONFIG={config}", f"LOG={log}"],
        cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


def write_log(folder, config, last):
    name = Path(config).stem
    log = folder / f"signoff-{name}.txt"
    log.write_text(f"signoff 1.6c: {name} (analog, ihp-sg13g2)\nPASS  lvs\n{last.format(name=name)}\n")
    return log


def pending_rows(name):
    return [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.startswith(f"{name}:")]


# PASS IS SIGNED OFF EVERYWHERE

@pytest.mark.parametrize("config", [SIGNED, OPEN])
def test_pass_is_signed_off(tmp_path, config):
    code, out = verdict(config, write_log(tmp_path, config, LAST_LINES["pass"]))
    assert code == 0
    assert out == []


# OPEN PASSES ONLY FOR A CONFIGURATION STILL BEING BUILT

def test_open_configuration_prints_its_pending_rows(tmp_path):
    code, out = verdict(OPEN, write_log(tmp_path, OPEN, LAST_LINES["open"]))
    assert code == 0
    assert pending_rows("ota")
    assert out == [f"not signed off: {OPEN}", *pending_rows("ota")]


def test_open_fails_a_signed_off_configuration(tmp_path):
    code, out = verdict(SIGNED, write_log(tmp_path, SIGNED, LAST_LINES["open"]))
    assert code != 0
    assert out == [f"not signed off: {SIGNED}"]


# EVERY OTHER LAST LINE FAILS

@pytest.mark.parametrize("config", [SIGNED, OPEN])
@pytest.mark.parametrize("kind", ["fail", "error", "partial"])
def test_other_verdicts_fail(tmp_path, config, kind):
    code, out = verdict(config, write_log(tmp_path, config, LAST_LINES[kind]))
    assert code != 0
    assert out == [f"not signed off: {config}"]


@pytest.mark.parametrize("config", [SIGNED, OPEN])
@pytest.mark.parametrize("text", [
    "",
    "signoff 1.6c: arrays (analog, ihp-sg13g2)\nPASS  lvs\n",
    "SIGNOFF PASS arrays: 7 passed\nTraceback (most recent call last):\n",
    "SIGNOFF PASSED arrays\n",
    "SIGNOFF OPENED ota\n",
    "SIGNOFF PASS arrays: 7 passed\n\n",
], ids=["empty", "cut_short", "crash_after_pass", "garbled_pass", "garbled_open", "blank_last_line"])
def test_garbled_or_empty_log_fails(tmp_path, config, text):
    log = tmp_path / "signoff.txt"
    log.write_text(text)
    code, out = verdict(config, log)
    assert code != 0
    assert out == [f"not signed off: {config}"]


@pytest.mark.parametrize("config", [SIGNED, OPEN])
def test_missing_log_fails(tmp_path, config):
    code, out = verdict(config, tmp_path / "absent.txt")
    assert code != 0
    assert out == [f"not signed off: {config}"]

