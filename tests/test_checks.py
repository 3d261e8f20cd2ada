"""The guard-ring check and the latch-up and wide-spacing measurements"""

from pathlib import Path

import klayout.db as db
import pytest

from nilnotchkit import kit
from nilnotchkit.checks import guardring, rules

ROOT = Path(__file__).resolve().parents[1]
METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)


class Drawing:
    """A top cell in um, with device cells placed by name."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, spec, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))

    def device(self, kind, x1, y1, x2, y2):
        cell = self.layout.create_cell(kind)
        spec = guardring.NEEDS[kind][1]
        self.box(spec, x1, y1, x2, y2, cell)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))

    def ring(self, x1, y1, x2, y2, width=0.6, implant=guardring.PSD, gap=0.0):
        """Four sides of diffusion, the top side cut by gap um, under an implant or a well."""
        sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
        if gap:
            middle = (x1 + x2) / 2
            sides += [(x1 - width, y2, middle, y2 + width), (middle + gap, y2, x2 + width, y2 + width)]
        else:
            sides.append((x1 - width, y2, x2 + width, y2 + width))
        for side in sides:
            self.box(guardring.ACTIV, *side)
        self.box(implant, x1 - width - 0.2, y1 - width - 0.2, x2 + width + 0.2, y2 + width + 0.2)

    def write(self, path):
        self.layout.write(str(path))
        return path


# ---- guard rings ----------------------------------------------------------------

def test_a_device_in_a_closed_ring_of_its_kind_passes(tmp_path):
    drawing = Drawing()
    drawing.device("nmos", 0, 0, 4, 2)
    drawing.ring(-1, -1, 5, 3)
    assert guardring.check(drawing.write(tmp_path / "good.gds")) == 1


def test_a_ring_open_by_one_grid_step_fails(tmp_path):
    drawing = Drawing()
    drawing.device("nmos", 0, 0, 4, 2)
    drawing.ring(-1, -1, 5, 3, gap=0.005)
    with pytest.raises(guardring.RingError, match="lies in no closed ptap ring"):
        guardring.check(drawing.write(tmp_path / "open.gds"))


@pytest.mark.parametrize("kind, implant, needed", [("nmos", guardring.NWELL, "ptap"), ("pmos", guardring.PSD, "ntap"),
                                                   ("cmim", guardring.NWELL, "ptap")])
def test_a_ring_of_the_wrong_kind_fails(tmp_path, kind, implant, needed):
    drawing = Drawing()
    drawing.device(kind, 0, 0, 4, 2)
    drawing.ring(-1, -1, 5, 3, implant=implant)
    with pytest.raises(guardring.RingError, match=f"lies in no closed {needed} ring"):
        guardring.check(drawing.write(tmp_path / "kind.gds"))


def test_a_device_across_the_ring_s_inner_edge_fails(tmp_path):
    drawing = Drawing()
    drawing.device("nmos", 0, 0, 5.3, 2)
    drawing.ring(-1, -1, 5, 3)
    with pytest.raises(guardring.RingError, match="lies in no closed ptap ring"):
        guardring.check(drawing.write(tmp_path / "across.gds"))


def test_a_cell_with_no_device_fails(tmp_path):
    drawing = Drawing()
    drawing.ring(-1, -1, 5, 3)
    with pytest.raises(guardring.RingError, match="no pair, mirror or array device"):
        guardring.check(drawing.write(tmp_path / "empty.gds"))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(guardring.RingError, match="missing"):
        guardring.check(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(guardring.RingError, match="not a readable GDS"):
        guardring.check(garbled)
    config = tmp_path / "cells.toml"
    config.write_text(f'[library]\ncells = ["garbled"]\nlayout = "{tmp_path}/{{cell}}.gds"\n')
    assert guardring.main([str(config)]) == 1
    assert guardring.main([str(tmp_path / "no_config.toml")]) == 1


# ---- latch-up ties and wide spacing -------------------------------------------------

@pytest.fixture(scope="module")
def kit_rules():
    return rules.kit_rules()


def test_the_rules_are_read_from_the_kit(kit_rules):
    assert rules.rule(kit_rules, "LU_b") == 20.0
    assert rules.rule(kit_rules, "M1_f") == 0.6 and rules.rule(kit_rules, "M1_f_w") == 10.0
    with pytest.raises(rules.RuleError, match="no number for XX_z"):
        rules.rule(kit_rules, "XX_z")
    with pytest.raises(kit.KitError, match="nokit"):
        rules.kit_rules("nokit")


@pytest.mark.parametrize("far, passes", [(19.99, True), (20.01, False)])
def test_lu_b_at_its_limit(tmp_path, kit_rules, far, passes):
    # the N+ strip's far edge stands far um from the tie's edge
    drawing = Drawing()
    drawing.box(guardring.ACTIV, -1, 0, 0, 1)
    drawing.box(guardring.PSD, -1.2, -0.2, 0.2, 1.2)
    drawing.box(guardring.ACTIV, far - 0.5, 0, far, 1)
    _, latchup, _ = rules.measure(drawing.write(tmp_path / "lu.gds"), kit_rules)
    print(f"N+ edge at {far} um: margin {latchup[0]:+.4f} um", flush=True)
    assert latchup[1] == pytest.approx(far, abs=1e-6)
    assert (latchup[0] >= 0) == passes


def test_n_plus_without_a_tie_fails(tmp_path, kit_rules):
    drawing = Drawing()
    drawing.box(guardring.ACTIV, 0, 0, 1, 1)
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        rules.measure(drawing.write(tmp_path / "untied.gds"), kit_rules)


@pytest.mark.parametrize("space, passes", [(0.59, False), (0.61, True)])
def test_space_beside_a_wide_metal1_line_at_its_limit(tmp_path, kit_rules, space, passes):
    # a 12 um line, wider than the 10 um of M1.f, with a 0.5 um neighbour along 20 um
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 12, 20)
    drawing.box(METAL1, 12 + space, 0, 12.5 + space, 20)
    _, _, spacing = rules.measure(drawing.write(tmp_path / "wide.gds"), kit_rules)
    print(f"space {space} um: {spacing}", flush=True)
    assert spacing[1:] == ("Metal1", "M1.f")
    assert spacing[0] == pytest.approx(space - 0.6, abs=1e-6)
    assert (spacing[0] >= 0) == passes


@pytest.mark.parametrize("spaces, least", [((0.30, 0.50), "Metal2"), ((0.50, 0.30), "Metal3")])
def test_the_least_margin_is_picked_in_both_orders(tmp_path, kit_rules, spaces, least):
    # a wide line on Metal2 and one on Metal3, each with a neighbour; Mn.e asks 0.24 um
    drawing = Drawing()
    for spec, space in zip((METAL2, METAL3), spaces):
        drawing.box(spec, 0, 0, 1, 5)
        drawing.box(spec, 1 + space, 0, 1.5 + space, 5)
    _, _, spacing = rules.measure(drawing.write(tmp_path / "two.gds"), kit_rules)
    assert spacing[1] == least and spacing[0] == pytest.approx(0.30 - 0.24, abs=1e-6)
    assert rules.least_margin((3.0, 17.0), (0.5, "Metal1", "M1.e")) == 0.5
    assert rules.least_margin((0.5, 19.5), (3.0, "Metal1", "M1.e")) == 0.5
    assert rules.least_margin(None, None) is None


def test_a_negative_margin_fails_the_command(tmp_path):
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 12, 20)
    drawing.box(METAL1, 12.59, 0, 13.09, 20)
    drawing.write(tmp_path / "close.gds")
    config = tmp_path / "cells.toml"
    config.write_text(f'[library]\ncells = ["close"]\nlayout = "{tmp_path}/{{cell}}.gds"\n')
    assert rules.main([str(config)]) == 1


def test_the_committed_cells_pass(tmp_path):
    print("checking the rings and the margins of every primitive", flush=True)
    from nilnotchkit.primitives import build
    build.build(tmp_path)
    config = tmp_path / "primitives.toml"
    text = (ROOT / "signoff" / "primitives.toml").read_text()
    config.write_text(text.replace('layout = "build/gds/{cell}.gds"', f'layout = "{tmp_path}/build/gds/{{cell}}.gds"'))
    assert guardring.main([str(config)]) == 0
    assert rules.main([str(config)]) == 0
