"""gm/Id table tests"""

import math
import re
import shutil

import numpy as np
import pytest

from nilnotchkit import kit, sim
from nilnotchkit.blocks import gmid, spice

OP_DECK = """* {device} operating point against its gm/Id table
.lib {models}/cornerMOSlv.lib mos_{section}
.temp {temp}
vg g 0 {vg}
vd d 0 {vd}
x1 d g 0 0 {device} w=10u l={l}u ng=1
.control
op
let id_w_ua_um = @n.x1.n{device}[ids] / 10 * 1e6
let gm_id_per_v = @n.x1.n{device}[gm] / @n.x1.n{device}[ids]
let vth_v = abs(@n.x1.n{device}[vth])
print id_w_ua_um gm_id_per_v vth_v
.endc
.end
"""

TABLES = [(device, corner) for device in gmid.DEVICES for corner in gmid.CORNERS]


def table_row(table, l_um, gm_id):
    """The row of one L whose gm/Id lies nearest a target."""
    rows = table.data[table.data[:, 0] == l_um]
    return dict(zip(gmid.COLUMNS, rows[np.argmin(np.abs(rows[:, 4] - gm_id))]))


@pytest.mark.parametrize("index", range(len(TABLES)), ids=[f"{d}_{c}" for d, c in TABLES])
def test_table_matches_operating_point(pdk_root, tmp_path, index):
    device, corner = TABLES[index]
    section, temp = gmid.CORNERS[corner]
    table = gmid.load(device, corner)

    # take each L in turn, at a moderate inversion row
    l_um = gmid.LENGTHS_UM[index % len(gmid.LENGTHS_UM)]
    row = table_row(table, l_um, 12.0)
    sign = 1 if device == spice.NMOS else -1
    deck = OP_DECK.format(device=device, models=kit.model_dir(), section=section, temp=temp,
                          vg=f"{sign * row['vgs_v']:.6g}", vd=f"{sign * gmid.VDS_V:g}", l=f"{l_um:g}")
    print(f"{device} {corner}: op at L = {l_um} um, |Vgs| = {row['vgs_v']} V", flush=True)
    got = sim.read_figures(sim.run(deck, tmp_path), ["id_w_ua_um", "gm_id_per_v", "vth_v"])
    print(f"  table gm/Id {row['gm_id_per_v']:.4g} /V, Id/W {row['id_w_ua_um']:.4g} uA/um; "
          f"op {got['gm_id_per_v']:.4g} /V, {got['id_w_ua_um']:.4g} uA/um", flush=True)

    assert got["gm_id_per_v"] == pytest.approx(row["gm_id_per_v"], rel=0.02)
    assert got["id_w_ua_um"] == pytest.approx(row["id_w_ua_um"], rel=0.02)
    assert row["vgs_v"] - got["vth_v"] == pytest.approx(row["vov_v"], abs=1e-3)


def test_every_table_spans_the_window():
    for device, corner in TABLES:
        table = gmid.load(device, corner)
        for l_um in gmid.LENGTHS_UM:
            vov = table.column("vov_v", l_um)
            steps = np.diff(vov)
            print(f"{device} {corner} L = {l_um} um: Vov {vov[0]:.3f} to {vov[-1]:.3f} V", flush=True)
            assert vov[0] == pytest.approx(-0.15, abs=0.011)
            assert vov[-1] == pytest.approx(0.45, abs=0.011)
            assert np.all((steps > 0.019) & (steps < 0.021))
        assert len(table.data) < 300


# a real table, copied and damaged

@pytest.fixture
def copied(tmp_path):
    source = gmid.TABLES / gmid.file_name(spice.NMOS, "tt_27")
    target = tmp_path / source.name
    shutil.copy(source, target)
    return target


def edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def first_row(path):
    return path.read_text().splitlines()[len(gmid.header(spice.NMOS, "tt_27")) + 1]


def test_copy_loads(copied):
    table = gmid.load(spice.NMOS, "tt_27", copied.parent)
    assert table.data.shape[1] == len(gmid.COLUMNS)


def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="missing"):
        gmid.load(spice.NMOS, "tt_27", tmp_path)


def test_garbled_row(copied):
    row = first_row(copied)
    edit(copied, row, row.replace("\t", "\tabc", 1))
    with pytest.raises(gmid.TableError, match="not a number"):
        gmid.load(spice.NMOS, "tt_27", copied.parent)


def test_short_row(copied):
    row = first_row(copied)
    edit(copied, row, row.rsplit("\t", 1)[0])
    with pytest.raises(gmid.TableError, match="7 columns"):
        gmid.load(spice.NMOS, "tt_27", copied.parent)


def test_wrong_header(copied):
    edit(copied, "gm_id_per_v\t", "gm_over_id\t")
    with pytest.raises(gmid.TableError, match="header"):
        gmid.load(spice.NMOS, "tt_27", copied.parent)


def test_table_of_another_corner(copied):
    shutil.copy(copied, copied.parent / gmid.file_name(spice.NMOS, "ss_m40"))
    with pytest.raises(gmid.TableError, match="mos_ss, -40 C"):
        gmid.load(spice.NMOS, "ss_m40", copied.parent)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_non_finite_value(copied, text):
    row = first_row(copied)
    fields = row.split("\t")
    fields[5] = text
    edit(copied, row, "\t".join(fields))
    with pytest.raises(gmid.TableError, match="not finite"):
        gmid.load(spice.NMOS, "tt_27", copied.parent)


def test_unknown_device_and_corner():
    with pytest.raises(gmid.TableError, match="device"):
        gmid.load("sg13_hv_nmos", "tt_27")
    with pytest.raises(gmid.TableError, match="corner"):
        gmid.load(spice.NMOS, "tt_125")


# lookup

@pytest.fixture(scope="module")
def nmos_tt():
    return gmid.load(spice.NMOS, "tt_27")


def test_lookup_at_a_row(nmos_tt):
    row = table_row(nmos_tt, 0.5, 12.0)
    got = gmid.lookup(nmos_tt, 0.5, row["gm_id_per_v"])
    for name in gmid.LOOKED_UP:
        assert got[name] == pytest.approx(row[name], rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("first, second", [(10.0, 15.0), (15.0, 10.0)])
def test_lookup_is_monotone(nmos_tt, first, second):
    a = gmid.lookup(nmos_tt, 0.5, first)
    b = gmid.lookup(nmos_tt, 0.5, second)
    print(f"gm/Id {first} -> Id/W {a['id_w_ua_um']:.4g}, gm/Id {second} -> Id/W {b['id_w_ua_um']:.4g}", flush=True)
    # a higher gm/Id means less current, less overdrive and a smaller Vdsat
    falls = math.copysign(1, second - first)
    for name in ("id_w_ua_um", "vov_v", "vgs_v", "ft_ghz", "vdsat_v"):
        assert math.copysign(1, b[name] - a[name]) == -falls, name
    assert gmid.lookup(nmos_tt, 0.5, first) == a


def test_lookup_limits(nmos_tt):
    ratio = nmos_tt.column("gm_id_per_v", 1.0)
    high, low = ratio.max(), ratio[-1]
    gmid.lookup(nmos_tt, 1.0, high)
    gmid.lookup(nmos_tt, 1.0, low)
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.lookup(nmos_tt, 1.0, high * (1 + 1e-6))
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.lookup(nmos_tt, 1.0, low * (1 - 1e-6))
    with pytest.raises(gmid.TableError, match="not a number"):
        gmid.lookup(nmos_tt, 1.0, math.nan)


@pytest.mark.parametrize("l_um", [0.3, 0.12, 2.5])
def test_lookup_at_unswept_length(nmos_tt, l_um):
    with pytest.raises(gmid.TableError, match="not swept"):
        gmid.lookup(nmos_tt, l_um, 12.0)


# gm/Id from a current density

def strong_rows(table, l_um):
    """The rows of one L from the gm/Id peak upwards."""
    rows = table.data[table.data[:, 0] == l_um]
    return rows[int(np.argmax(rows[:, 4])):]


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_density_at_a_row(device):
    table = gmid.load(device, "tt_27")
    for l_um in gmid.LENGTHS_UM:
        rows = strong_rows(table, l_um)
        for row in rows[::5]:
            got = gmid.gm_id_at_density(table, l_um, row[3])
            print(f"{device} L = {l_um} um: Id/W {row[3]:.4g} uA/um -> gm/Id {got:.4g}, row {row[4]:.4g}",
                  flush=True)
            assert got == pytest.approx(row[4], rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.0, 4.0), (4.0, 1.0)])
def test_density_is_monotone(nmos_tt, first, second):
    a = gmid.gm_id_at_density(nmos_tt, 1.0, first)
    b = gmid.gm_id_at_density(nmos_tt, 1.0, second)
    print(f"Id/W {first} -> gm/Id {a:.4g}, Id/W {second} -> gm/Id {b:.4g}", flush=True)
    # more current per width means less gm/Id
    assert math.copysign(1, b - a) == -math.copysign(1, second - first)


@pytest.mark.parametrize("density", [0.7, 1.23, 2.47, 9.0])
def test_density_inverts_lookup(nmos_tt, density):
    ratio = gmid.gm_id_at_density(nmos_tt, 2.0, density)
    back = gmid.lookup(nmos_tt, 2.0, ratio)["id_w_ua_um"]
    print(f"Id/W {density} -> gm/Id {ratio:.5g} -> Id/W {back:.6g}", flush=True)
    assert back == pytest.approx(density, rel=1e-9)


def test_density_limits(nmos_tt):
    rows = strong_rows(nmos_tt, 0.5)
    low, high = rows[0, 3], rows[-1, 3]
    assert gmid.gm_id_at_density(nmos_tt, 0.5, low) == pytest.approx(rows[0, 4], rel=1e-9)
    assert gmid.gm_id_at_density(nmos_tt, 0.5, high) == pytest.approx(rows[-1, 4], rel=1e-9)
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.gm_id_at_density(nmos_tt, 0.5, high * (1 + 1e-6))
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.gm_id_at_density(nmos_tt, 0.5, low * (1 - 1e-6))
    for bad in (math.nan, math.inf, 0.0, -1.0):
        with pytest.raises(gmid.TableError, match="not a positive number"):
            gmid.gm_id_at_density(nmos_tt, 0.5, bad)
    with pytest.raises(gmid.TableError, match="not swept"):
        gmid.gm_id_at_density(nmos_tt, 0.3, 1.0)


def test_density_on_a_branch_that_does_not_rise(nmos_tt):
    broken = gmid.Table(nmos_tt.device, nmos_tt.corner, nmos_tt.path, nmos_tt.data.copy())
    rows = np.flatnonzero(broken.data[:, 0] == 1.0)
    top = rows[-1]
    broken.data[top, 3] = broken.data[top - 1, 3]
    with pytest.raises(gmid.TableError, match="does not rise"):
        gmid.gm_id_at_density(broken, 1.0, 1.0)


# a real sweep, copied and damaged

@pytest.fixture(scope="module")
def real_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep") / "run"
    print("running the pmos sweep at tt", flush=True)
    sim.run(gmid.deck(spice.PMOS, "tt_27"), folder)
    return folder


@pytest.fixture
def sweep_copy(real_sweep, tmp_path):
    target = tmp_path / "run"
    shutil.copytree(real_sweep, target)
    return target


def test_sweep_reads(sweep_copy):
    vectors = gmid.read_sweep(sweep_copy)
    assert tuple(vectors) == gmid.LENGTHS_UM
    assert 25 <= len(gmid.rows(vectors)) / len(gmid.LENGTHS_UM) <= 35


def test_rows_round_trip(sweep_copy, tmp_path):
    table = gmid.rows(gmid.read_sweep(sweep_copy))
    gmid.write(tmp_path / gmid.file_name(spice.PMOS, "tt_27"), spice.PMOS, "tt_27", table)
    loaded = gmid.load(spice.PMOS, "tt_27", tmp_path)
    assert np.allclose(loaded.data, np.array(table), rtol=1e-5, atol=1e-9)


def change_column(folder, name, change):
    """Rewrite one column of the sweep data, as change(row, value)."""
    path = folder / gmid.DATA_FILE
    lines = path.read_text().splitlines()
    index = lines[0].split().index(name)
    out = [lines[0]]
    for row, line in enumerate(lines[1:]):
        fields = line.split()
        fields[index] = f"{change(row, float(fields[index])):.8e}"
        out.append(" ".join(fields))
    path.write_text("\n".join(out) + "\n")


def swap_columns(folder, first, second):
    path = folder / gmid.DATA_FILE
    lines = path.read_text().splitlines()
    names = lines[0].split()
    a, b = names.index(first), names.index(second)
    out = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[a], fields[b] = fields[b], fields[a]
        out.append(" ".join(fields))
    path.write_text("\n".join(out) + "\n")


def test_unsaved_vector(sweep_copy):
    log = sweep_copy / "run.log"
    log.write_text(re.sub(r"(?m)^points_gds_3 = .*$", "points_gds_3 = 1.000000e+00", log.read_text()))
    with pytest.raises(sim.SimError, match="points_gds_3"):
        gmid.read_sweep(sweep_copy)


def test_missing_data_file(sweep_copy):
    (sweep_copy / gmid.DATA_FILE).unlink()
    with pytest.raises(sim.SimError, match="missing"):
        gmid.read_sweep(sweep_copy)


@pytest.mark.parametrize("first, second", [("gm_1", "gm_2"), ("gm_2", "gm_1")])
def test_gm_of_another_length(sweep_copy, first, second):
    swap_columns(sweep_copy, first, second)
    with pytest.raises(sim.SimError, match="d ln"):
        gmid.read_sweep(sweep_copy)


def test_gm_just_past_its_tolerance(sweep_copy):
    change_column(sweep_copy, "gm_4", lambda row, x: x * (1 + 1.05 * gmid.GM_REL_TOL))
    with pytest.raises(sim.SimError, match="L = 0.75 um: gm/Id differs"):
        gmid.read_sweep(sweep_copy)


def test_drain_current_past_its_tolerance(sweep_copy):
    change_column(sweep_copy, "id_2", lambda row, x: x * (1 + 1.2 * gmid.ID_REL_TOL) + gmid.ID_ABS_TOL_A)
    with pytest.raises(sim.SimError, match="drain source"):
        gmid.read_sweep(sweep_copy)


def test_intrinsic_cgg_only(sweep_copy):
    change_column(sweep_copy, "cgsol_5", lambda row, x: 0.0)
    with pytest.raises(sim.SimError, match="fug"):
        gmid.read_sweep(sweep_copy)


def test_vth_that_moves(sweep_copy):
    change_column(sweep_copy, "vth_1", lambda row, x: x + 0.0015 * row)
    with pytest.raises(sim.SimError, match="vth moves"):
        gmid.read_sweep(sweep_copy)


def test_window_past_the_sweep(sweep_copy, monkeypatch):
    monkeypatch.setattr(gmid, "VOV_HIGH_V", 1.2)
    with pytest.raises(sim.SimError, match="does not span"):
        gmid.read_sweep(sweep_copy)
