import json
import subprocess

from rocksalt import score
from rocksalt.compiler.units import make_units

CELLS = ["score_1_1", "score_1_10", "score_1_2"]


def write_report(path, drc, lvs):
    path.write_text(json.dumps({"verdict": "FAIL", "checks": {"drc": {"status": "fail", "items": drc},
                                                              "lvs": {"status": "fail", "items": lvs}}}))
    return path


def test_report_with_clean_failing_and_missing_cells(tmp_path):
    drc = [
        {"name": "score_1_1", "status": "pass", "text": "no violation"},
        {"name": "score_1_10/Cnt.b", "status": "fail", "text": "KLayout: 6 of 'Cnt.b'"},
    ]
    lvs = [
        {"name": "score_1_1", "status": "pass", "text": "4 devices and 6 ports match"},
        {"name": "score_1_10", "status": "pass", "text": "4 devices and 6 ports match"},
    ]
    results = score.read_report(write_report(tmp_path / "report.json", drc, lvs), CELLS)
    assert results["score_1_1"] == {"drc": (True, ""), "lvs": (True, "")}
    assert results["score_1_10"]["lvs"] == (True, "")
    assert results["score_1_10"]["drc"][0] is False
    assert "Cnt.b" in results["score_1_10"]["drc"][1]
    assert results["score_1_2"]["drc"] == (False, "drc has no item for score_1_2")
    assert results["score_1_2"]["lvs"][0] is False


def test_error_item_and_missing_check_are_not_clean(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"drc": {"items": [
        {"name": "score_1_1", "status": "pass"}, {"name": "score_1_1", "status": "error", "text": "no file"}]}}}))
    results = score.read_report(path, ["score_1_1"])
    assert results["score_1_1"]["drc"] == (False, "score_1_1 error: no file")
    assert results["score_1_1"]["lvs"][0] is False


def test_garbled_or_missing_report_is_not_clean(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"checks": {"drc": {"items": [{"name": "score_1_1", "status": "pa')
    for path in (garbled, tmp_path / "absent.json"):
        results = score.read_report(path, CELLS)
        for cell in CELLS:
            for name in score.CHECKS:
                passed, why = results[cell][name]
                assert passed is False and "unreadable" in why


def test_missing_signoff_is_not_clean(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    results = score.run_signoff(tmp_path / "score.toml", ["score_1_1"], tmp_path / "report.json")
    assert results["score_1_1"]["drc"][0] is False
    assert "signoff did not run" in results["score_1_1"]["lvs"][1]


def test_stale_report_is_not_read(tmp_path, monkeypatch):
    report = write_report(tmp_path / "report.json", [{"name": "score_1_1", "status": "pass"}],
                          [{"name": "score_1_1", "status": "pass"}])
    monkeypatch.setattr(subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 2, "", "SIGNOFF ERROR score\n"))
    results = score.run_signoff(tmp_path / "score.toml", ["score_1_1"], report)
    assert results["score_1_1"]["drc"] == (False, "signoff wrote no report, its last line was: SIGNOFF ERROR score")


def test_large_draws_need_inner_taps_both_ways(tmp_path):
    drawn = score.cases(1, 2 * score.LARGE_EVERY)
    large = [cell for cell in drawn if (cell.unit.w, cell.unit.l) == score.LARGE]
    assert len(large) == 2
    paths = make_units([cell.unit for cell in large], tmp_path)
    for cell in large:
        meta = cell.draw(paths[cell.unit.key]).meta
        assert meta["inner_tap_columns_um"] and meta["inner_tap_rows_um"]
