"""Schematic rows of two signoff runs"""

import json

import pytest

from nilnotchkit.blocks import rowcompare


def report(path, items):
    path.write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    return path


def item(name, text, status="pass"):
    return {"name": f"{name}/schematic", "status": status, "text": text}


DEPTH = "35.49459 dB (at least 25) at ff_hot; 7 values from 35.495 to 40.819"
SPREAD = "0.0153479 sigma/mean (at most 0.0167) at ff_hot, sigma/mean of 30 samples"
SAMPLE = "38.30252 dB (at least 25) at tt sample 17; 30 values from 38.303 to 38.9"


def test_each_kind_of_item_text_is_read():
    figure = rowcompare.parse("depth", {"status": "pass", "text": DEPTH})
    assert (figure.value, figure.unit, figure.limit, figure.where) == (35.49459, "dB", "at least 25", "ff_hot")
    assert rowcompare.parse("spread", {"text": SPREAD}).where == "ff_hot"
    assert rowcompare.parse("depth_mc", {"text": SAMPLE}).where == "tt sample 17"
    assert rowcompare.parse("neg", {"text": "-66.30815 dB (at most -50) at rhigh_clow_hot; 7 values"}).value == -66.30815


def test_table_gives_both_runs_and_the_change(tmp_path):
    print("comparing two reports of two rows", flush=True)
    before = report(tmp_path / "before.json", [item("depth", DEPTH), {"name": "depth", "status": "fail", "text": "x"},
                                                item("spread", SPREAD)])
    after = report(tmp_path / "after.json", [item("spread", SPREAD.replace("0.0153479", "0.0154675")),
                                              item("depth", DEPTH.replace("35.49459", "35.19849"))])
    lines = rowcompare.table(rowcompare.read(before), rowcompare.read(after)).splitlines()
    assert lines[2] == "| depth | at least 25 | dB | 35.49 at ff_hot (pass) | 35.2 at ff_hot (pass) | -0.296 |"
    assert lines[3].endswith("| +0.00012 |")
    assert len(lines) == 4


def test_a_row_in_one_run_only_fails(tmp_path):
    before = report(tmp_path / "before.json", [item("depth", DEPTH), item("spread", SPREAD)])
    after = report(tmp_path / "after.json", [item("depth", DEPTH)])
    with pytest.raises(rowcompare.CompareError, match="spread"):
        rowcompare.table(rowcompare.read(before), rowcompare.read(after))
    with pytest.raises(rowcompare.CompareError, match="spread"):
        rowcompare.table(rowcompare.read(after), rowcompare.read(before))


def test_a_changed_limit_fails(tmp_path):
    before = report(tmp_path / "before.json", [item("depth", DEPTH)])
    after = report(tmp_path / "after.json", [item("depth", DEPTH.replace("at least 25", "at least 20"))])
    with pytest.raises(rowcompare.CompareError, match="at least 25 dB before"):
        rowcompare.table(rowcompare.read(before), rowcompare.read(after))


@pytest.mark.parametrize("content", ["", "{", json.dumps({"checks": {}}), json.dumps({"checks": {"spec": {"items": []}}}),
                                     json.dumps({"checks": {"spec": {"items": [item("depth", "not measured")]}}})])
def test_a_garbled_report_fails(tmp_path, content):
    path = tmp_path / "report.json"
    path.write_text(content)
    with pytest.raises(rowcompare.CompareError):
        rowcompare.read(path)


def test_a_missing_report_fails(tmp_path, capsys):
    with pytest.raises(rowcompare.CompareError, match="missing"):
        rowcompare.read(tmp_path / "none.json")
    good = report(tmp_path / "good.json", [item("depth", DEPTH)])
    assert rowcompare.main([str(good), str(tmp_path / "none.json")]) == 1
    assert "missing" in capsys.readouterr().err


def test_the_section_is_written_between_its_markers(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text(f"head\n{rowcompare.BEGIN}\nold\n{rowcompare.END}\ntail\n")
    good = report(tmp_path / "good.json", [item("depth", DEPTH)])
    assert rowcompare.main([str(good), str(good), "--doc", str(doc)]) == 0
    text = doc.read_text()
    assert text.startswith(f"head\n{rowcompare.BEGIN}\n| row |") and text.endswith(f"{rowcompare.END}\ntail\n")
    assert "old" not in text
    for broken in ("no markers\n", f"{rowcompare.END}\n{rowcompare.BEGIN}\n", f"{rowcompare.BEGIN}\n{rowcompare.BEGIN}\n{rowcompare.END}\n"):
        doc.write_text(broken)
        assert rowcompare.main([str(good), str(good), "--doc", str(doc)]) == 1
        assert doc.read_text() == broken
