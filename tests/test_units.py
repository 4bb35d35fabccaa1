import json
import subprocess
import tempfile
from pathlib import Path

import pytest

from rocksalt.compiler.units import Unit, UnitError, make_units


def test_unit_key_and_model():
    unit = Unit("nmosHV", "5u", "2u")
    assert unit.key == "nmosHV_w5u_l2u_ng1"
    assert unit.model == "sg13_hv_nmos"
    assert unit.rail == "VSS"
    assert unit.params() == {"w": "5u", "l": "2u", "ng": "1"}


def test_wrong_kit_fails():
    with pytest.raises(UnitError, match="nokit"):
        Unit("nmosHV", "5u", "2u", kit="nokit")


@pytest.mark.parametrize("w, l, words", [
    ("0.29u", "2u", "w='0.29u'"),     # under the least finger
    ("0.305u", "2u", "w='0.305u'"),   # off the 10 nm grid
    ("10.01u", "2u", "w='10.01u'"),   # over the widest finger
    ("5u", "0.44u", "l='0.44u'"),     # under the HV NMOS least length
    ("5u", "10.01u", "l='10.01u'"),   # past the model's range
    ("5", "2u", "w='5'"),             # no unit letter
    ("5xu", "2u", "w='5xu'"),         # not a number
])
def test_bad_sizes_fail_naming_the_parameter(w, l, words):
    with pytest.raises(UnitError) as caught:
        Unit("nmosHV", w, l)
    assert words in str(caught.value)


def test_limits_themselves_pass():
    Unit("nmosHV", "0.3u", "0.45u")
    Unit("nmosHV", "10u", "10u")
    Unit("pmosHV", "0.3u", "0.4u")


def test_unknown_device_and_fingers_fail():
    with pytest.raises(UnitError, match="nfet"):
        Unit("nfet", "5u", "2u")
    with pytest.raises(UnitError, match="ng"):
        Unit("nmosHV", "5u", "2u", ng="2")


def test_each_klayout_run_has_its_own_temporary_folder(tmp_path, monkeypatch):
    """Two builds at once must not share the folder where the kit's PCell library writes its modules."""
    from rocksalt.compiler import units

    seen = []

    def fake_run(command, env, **_):
        seen.append(env["TMPDIR"])
        for entry in json.loads(Path(command[command.index("-rd") + 1].split("=", 1)[1]).read_text()):
            Path(entry["path"]).write_text("")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(units.subprocess, "run", fake_run)
    make_units([Unit("nmosHV", "5u", "2u")], tmp_path / "one")
    make_units([Unit("nmosHV", "5u", "2u")], tmp_path / "two")
    assert len(seen) == 2 and seen[0] != seen[1]
    assert all(folder != tempfile.gettempdir() for folder in seen)
