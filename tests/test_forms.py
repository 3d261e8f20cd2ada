"""Short forms of the slow decks against their long forms"""

import importlib.util
import math
import tomllib
from pathlib import Path

import pytest

from nilnotchkit import optimise, sim
from nilnotchkit.blocks import benches, bias, forms, notch, ota, point, thdbench

ROOT = Path(__file__).resolve().parents[1]
CORNER = "ss_hot"
ENABLE_FIGURES = list(forms.TOLERANCES["enable"])
NOTCH_FIGURES = list(forms.TOLERANCES["notch"])


# ---- the comparison ----------------------------------------------------------------

@pytest.mark.parametrize("kind", list(forms.TOLERANCES))
@pytest.mark.parametrize("sign", [1, -1])
def test_each_tolerance_at_its_edge(kind, sign):
    long = {name: 10.0 for name in forms.TOLERANCES[kind]}
    for name, tolerance in forms.TOLERANCES[kind].items():
        inside = dict(long, **{name: 10.0 + sign * tolerance * 0.99})
        outside = dict(long, **{name: 10.0 + sign * tolerance * 1.01})
        assert forms.misses(kind, inside, long) == []
        assert [miss.figure for miss in forms.misses(kind, outside, long)] == [name]
        # the same with the forms' roles exchanged
        assert [miss.figure for miss in forms.misses(kind, long, outside)] == [name]
    print(f"{kind}: every tolerance holds at 0.99 and misses at 1.01, sign {sign:+d}", flush=True)


def test_every_miss_is_named_when_several_figures_miss():
    long = {name: 1.0 for name in forms.TOLERANCES["notch"]}
    short = {name: 2.0 for name in forms.TOLERANCES["notch"]}
    assert [miss.figure for miss in forms.misses("notch", short, long)] == NOTCH_FIGURES


@pytest.mark.parametrize("damage, words", [
    (lambda figures: figures.pop("thd_db"), "printed no thd_db"),
    (lambda figures: figures.update(thd_db=math.nan), "is nan, not a number"),
    (lambda figures: figures.update(thd_db="-60"), "is '-60', not a number"),
])
def test_a_missing_or_garbled_figure_fails(damage, words):
    short = {"thd_db": -60.0}
    damage(short)
    with pytest.raises(forms.FormError, match=words):
        forms.misses("thd", short, {"thd_db": -60.0})
    with pytest.raises(forms.FormError, match=words.replace("printed", "printed")):
        forms.misses("thd", {"thd_db": -60.0}, short)


def test_a_deck_with_no_short_form_fails():
    with pytest.raises(forms.FormError, match="no short form is defined for 'noise'"):
        forms.misses("noise", {}, {})


# ---- runs of the notch at the slowest corner ----------------------------------------

@pytest.fixture(scope="module")
def cells():
    design = point.load(ROOT / "design" / "notch.toml")
    return "\n".join([bias.netlist(design), ota.netlist(design), notch.netlist(design, benches.drawn(ROOT).counts)])


def run(body, cells, folder, form, names, corner=CORNER):
    at = optimise.corners(ROOT / "signoff" / "notch.limits.toml")[corner]
    return sim.read_figures(sim.run(optimise.deck(body, cells, at), folder, form=form), names)


def both(body, cells, folder, names, corner=CORNER):
    found = {form: run(body, cells, Path(folder) / form, form, names, corner) for form in sim.FORMS}
    return found["short"], found["long"]


def report(kind, differences, corner=CORNER):
    for difference in differences:
        print(f"{kind} at {corner}: {difference.figure} short {difference.short:.4f}, long {difference.long:.4f}, "
              f"{difference.apart:.4f} apart against {difference.tolerance:g}", flush=True)


def patched_thdbench(folder, patched_copy):
    copy = patched_copy(folder, "thd_no_settle.patch", ["nilnotchkit/blocks/thdbench.py"])
    spec = importlib.util.spec_from_file_location("thdbench_no_settle", copy / "nilnotchkit/blocks/thdbench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["thd", "thd_3mhz", "thd_3p5mhz"])
def test_thd_short_form_against_the_long_form(pdk_root, tmp_path, cells, name):
    print(f"running {name} in both forms at {CORNER}", flush=True)
    short, long = both(thdbench.deck(thdbench.case(name)), cells, tmp_path, list(thdbench.FIGURES))
    differences = forms.compare("thd", short, long)
    report(name, differences)
    assert all(difference.held for difference in differences)


def test_thd_with_no_settling_fails_the_comparison(pdk_root, tmp_path, cells, patched_copy):
    bad = patched_thdbench(tmp_path / "copy", patched_copy)
    entry = thdbench.case("thd_3mhz")
    assert "let settle = 0" in bad.deck(entry)
    print(f"running thd_3mhz with no settling, and its long form, at {CORNER}", flush=True)
    short = run(bad.deck(entry), cells, tmp_path / "short", "short", list(thdbench.FIGURES))
    long = run(thdbench.deck(entry), cells, tmp_path / "long", "long", list(thdbench.FIGURES))
    missed = forms.misses("thd", short, long)
    report("thd_3mhz with no settling", forms.compare("thd", short, long))
    assert [miss.figure for miss in missed] == ["thd_db"]


def test_halved_ca_is_caught_by_thd_edge_on_both_forms(pdk_root, tmp_path, patched_module):
    # DR30: a catch counts only where the long form lies past the limit by more than
    # twice the short form's tolerance
    halved = patched_module(tmp_path / "copy", "../faults/ca_halved_thd.patch", "nilnotchkit/blocks/notch.py",
                            "notch_ca_halved_forms")
    for part in ("design/notch.toml", "design/primitives.toml"):
        (tmp_path / "copy" / part).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / "copy" / part).write_text((ROOT / part).read_text())
    design = point.load(ROOT / "design" / "notch.toml")
    text = halved.write(tmp_path / "copy", benches.drawn(ROOT).counts).read_text()
    halved_cells = "\n".join([bias.netlist(design), ota.netlist(design), text])
    limit = next(row["max"] for row in tomllib.loads((ROOT / "signoff" / "notch.toml").read_text())["spec"]
                 if row["name"] == "thd_edge")
    corner = "rhigh_clow_hot"
    print(f"running thd_3p5mhz in both forms at {corner} with CA halved", flush=True)
    short, long = both(thdbench.deck(thdbench.case("thd_3p5mhz")), halved_cells, tmp_path, list(thdbench.FIGURES),
                       corner)
    differences = forms.compare("thd", short, long)
    report("thd_3p5mhz with CA halved", differences, corner)
    assert all(difference.held for difference in differences)
    margin = 2 * forms.TOLERANCES["thd"]["thd_db"]
    print(f"long form {long['thd_db'] - limit:+.2f} dB past the {limit:g} dB of thd_edge, against {margin:g} dB",
          flush=True)
    assert long["thd_db"] > limit + margin
    assert short["thd_db"] > limit


def test_enable_short_form_against_the_long_form(pdk_root, tmp_path, cells):
    print(f"running the enable deck in both forms at {CORNER}", flush=True)
    short, long = both((ROOT / "benches" / "enable.sp").read_text(), cells, tmp_path, ENABLE_FIGURES)
    differences = forms.compare("enable", short, long)
    report("enable", differences)
    assert all(difference.held for difference in differences)


def test_enable_window_ending_too_early_fails_the_comparison(pdk_root, tmp_path, cells, patched_copy):
    copy = patched_copy(tmp_path / "copy", "enable_window_short.patch", ["benches/enable.sp"])
    print(f"running the enable deck with its window ending 1.5 us after the edge at {CORNER}", flush=True)
    with pytest.raises(sim.SimError, match="exited with 1"):
        run((copy / "benches" / "enable.sp").read_text(), cells, tmp_path / "short", "short", ENABLE_FIGURES)
    log = (tmp_path / "short" / "run.log").read_text()
    assert "error: the window ends before 2 us after the PD edge" in log
    print("the short form voided, so it has no figure to compare", flush=True)


def test_notch_short_form_against_the_long_form(pdk_root, tmp_path, cells):
    print(f"running the notch deck in both forms at {CORNER}", flush=True)
    short, long = both((ROOT / "benches" / "notch.sp").read_text(), cells, tmp_path, NOTCH_FIGURES)
    differences = forms.compare("notch", short, long)
    report("notch", differences)
    assert all(difference.held for difference in differences)


def test_notch_sweep_too_sparse_fails_the_comparison(pdk_root, tmp_path, cells, patched_copy):
    copy = patched_copy(tmp_path / "copy", "notch_sweep_sparse.patch", ["benches/notch.sp"])
    print(f"running the notch deck with 10 points a decade, and its long form, at {CORNER}", flush=True)
    short = run((copy / "benches" / "notch.sp").read_text(), cells, tmp_path / "short", "short", NOTCH_FIGURES)
    long = run((ROOT / "benches" / "notch.sp").read_text(), cells, tmp_path / "long", "long", NOTCH_FIGURES)
    report("sparse notch", forms.compare("notch", short, long))
    assert forms.misses("notch", short, long)
