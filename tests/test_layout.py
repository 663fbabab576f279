import klayout.db as kdb
import pytest

import rastermatch.cells.cmp_pair_n
import rastermatch.cells.cmp_pair_p
import rastermatch.cells.mirror
import rastermatch.cells.pair
import rastermatch.cells.ring
from rastermatch.cells import CELLS, build
from rastermatch.checks.centroid import group_offsets
from rastermatch.checks.gds import Drawing
from rastermatch.checks.rings import missing_rings
from rastermatch.layout import primitives
from rastermatch.layout.bins import LayoutError, model_bins
from rastermatch.layout.draw import DBU, Canvas
from rastermatch.layout.mos import check_mos, mos_row
from rastermatch.layout.primitives import guard_ring, matched_pair, mirror_order, ratioed_mirror, single_device
from rastermatch.layout.rules import GRID, LAYERS

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
PORTS = {
    "pair": {"da", "db", "ga", "gb", "s", "vss"},
    "ring": {"dn", "gn", "sn", "vss", "dp", "gp", "sp", "vdd"},
    "cmp_pair_n": {"iip", "iin", "vip", "vin", "vgn", "vss"},
    "cmp_pair_p": {"iip", "iin", "vip", "vin", "vgp", "vdd"},
    "mirror": {"din", "dout", "g", "s", "vss"},
}
METALS = {LAYERS["met1_label"]: LAYERS["met1"], LAYERS["met2_label"]: LAYERS["met2"]}
CELL_MODULES = [rastermatch.cells.pair, rastermatch.cells.ring,
                rastermatch.cells.cmp_pair_n, rastermatch.cells.cmp_pair_p, rastermatch.cells.mirror]


def binless_length(device):
    """The shortest on-grid gate length above every bin of the device's model."""
    bins = model_bins(device)
    length = round(max(lmax for _, lmax, _, _ in bins) + GRID, 3)
    assert length >= 0.35
    assert all(not lmin <= length <= lmax for lmin, lmax, _, _ in bins)
    return length


BINLESS = binless_length(NFET)

# BAD INPUTS: keyword arguments over a valid nfet of 2 x 0.5 um, and what the message must name
BAD = [
    pytest.param({"w": 2.001}, r"w=2\.001\b.*5 nm manufacturing grid", id="w-off-grid"),
    pytest.param({"l": 0.5025}, r"l=0\.5025\b.*5 nm manufacturing grid", id="l-off-grid"),
    pytest.param({"l": 0.3}, r"l=0\.3 um.*least gate length of 0\.35 um", id="l-short"),
    pytest.param({"w": 0.4}, r"w=0\.4 um.*difftap\.2", id="w-narrow"),
    pytest.param({"l": BINLESS}, rf"l={BINLESS} um.*no model bin of sky130_fd_pr__{NFET}", id="no-bin"),
    pytest.param({"device": "nfet_01v8"}, r"device='nfet_01v8': unknown device", id="device-nfet_01v8"),
    pytest.param({"device": "foo"}, r"device='foo': unknown device", id="device-foo"),
    pytest.param({"kit": "nokit"}, r"kit='nokit'.*only for the sky130 kit", id="kit-nokit"),
    pytest.param({"w": float("nan")}, r"w=nan: a size must be a positive number", id="w-nan"),
    pytest.param({"l": float("inf")}, r"l=inf: a size must be a positive number", id="l-inf"),
    pytest.param({"w": "2"}, r"w='2': a size must be a positive number", id="w-text"),
]
BAD_FINGERS = [
    pytest.param(1, r"fingers=1: an ABBA pair needs an even number", id="fingers-1"),
    pytest.param(3, r"fingers=3: an ABBA pair needs an even number", id="fingers-3"),
    pytest.param(0, r"fingers=0: must be a whole number of at least 1", id="fingers-0"),
    pytest.param(1.5, r"fingers=1\.5: must be a whole number of at least 1", id="fingers-1.5"),
]
BAD_RATIOS = [
    pytest.param(0, "ratio=0: must be a whole number from 1 to 8", id="ratio-0"),
    pytest.param(9, "ratio=9: must be a whole number from 1 to 8", id="ratio-9"),
    pytest.param(2.5, r"ratio=2\.5: must be a whole number", id="ratio-2.5"),
    pytest.param(4.0, r"ratio=4\.0: must be a whole number", id="ratio-4.0"),
    pytest.param(True, "ratio=True: must be a whole number", id="ratio-true"),
    pytest.param("4", "ratio='4': must be a whole number", id="ratio-text"),
]
BAD_INPUT_FINGERS = [
    pytest.param(1, "input_fingers=1: an odd input device cannot be placed symmetrically", id="input-1"),
    pytest.param(3, "input_fingers=3: an odd input device cannot be placed symmetrically", id="input-3"),
    pytest.param(0, "input_fingers=0: must be a whole number of at least 1", id="input-0"),
    pytest.param(2.0, r"input_fingers=2\.0: must be a whole number of at least 1", id="input-2.0"),
    pytest.param(True, "input_fingers=True: must be a whole number of at least 1", id="input-true"),
]
MIRROR_NETS = {"din": "a", "dout": "b", "g": "c", "s": "d"}

# JUST INSIDE THE LIMITS
GOOD = [
    pytest.param(NFET, 0.42, 0.35, id="nfet-least"),
    pytest.param(PFET, 0.42, 0.35, id="pfet-least"),
    pytest.param(NFET, 2.005, 0.505, id="nfet-odd-grid-step"),
    pytest.param(PFET, 0.3 + 0.12, 0.25 + 0.1, id="pfet-sums-on-grid"),
    pytest.param(NFET, 2.0, round(BINLESS - GRID, 3), id="nfet-longest-bin"),
]


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout


def size(**changes):
    return {"device": NFET, "w": 2.0, "l": 0.5, "kit": "sky130", **changes}


def assert_nothing_written(layout, folder, cells=0):
    assert layout.cells() == cells
    assert list(folder.iterdir()) == []


@pytest.fixture
def empty_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


# BAD INPUTS
@pytest.mark.parametrize("changes, message", BAD)
def test_check_mos_refuses(changes, message):
    with pytest.raises(LayoutError, match=message):
        check_mos(**size(**changes))


@pytest.mark.parametrize("changes, message", BAD)
def test_matched_pair_refuses_and_draws_nothing(changes, message, empty_folder):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        matched_pair(layout, "pair", fingers=2, **size(**changes))
    assert_nothing_written(layout, empty_folder)


@pytest.mark.parametrize("fingers, message", BAD_FINGERS)
def test_matched_pair_refuses_finger_count(fingers, message, empty_folder):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        matched_pair(layout, "pair", fingers=fingers, **size())
    assert_nothing_written(layout, empty_folder)


@pytest.mark.parametrize("fingers, message", [case for case in BAD_FINGERS if case.id in ("fingers-0", "fingers-1.5")])
def test_check_mos_refuses_finger_count(fingers, message):
    with pytest.raises(LayoutError, match=message):
        check_mos(fingers=fingers, **size())


@pytest.mark.parametrize("changes, message", BAD)
def test_single_device_refuses_and_draws_nothing(changes, message, empty_folder):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        single_device(layout, "device", **size(**changes))
    assert_nothing_written(layout, empty_folder)


@pytest.mark.parametrize("changes, message", [case for case in BAD if case.id != "kit-nokit"])
def test_mos_row_refuses_and_draws_nothing(changes, message, empty_folder):
    layout = new_layout()
    canvas = Canvas(layout, "row")
    arguments = size(**changes)
    del arguments["kit"]
    with pytest.raises(LayoutError, match=message):
        mos_row(canvas, sides=["bottom", "top"], **arguments)
    assert canvas.cell.is_empty()
    assert_nothing_written(layout, empty_folder, cells=1)


@pytest.mark.parametrize("sides, message", [
    pytest.param([], r"fingers=0", id="no-finger"),
    pytest.param(["bottom", "left"], r"gate side 'left'", id="side-left"),
])
def test_mos_row_refuses_sides_and_draws_nothing(sides, message, empty_folder):
    layout = new_layout()
    canvas = Canvas(layout, "row")
    with pytest.raises(LayoutError, match=message):
        mos_row(canvas, NFET, 2.0, 0.5, sides)
    assert canvas.cell.is_empty()
    assert_nothing_written(layout, empty_folder, cells=1)


def test_guard_ring_refuses_unknown_kit_and_draws_nothing(empty_folder):
    layout = new_layout()
    child = single_device(layout, "device", NFET, 2.0, 0.5)
    with pytest.raises(LayoutError, match=r"kit='nokit'.*only for the sky130 kit"):
        guard_ring(layout, "ring", child, kit="nokit")
    assert_nothing_written(layout, empty_folder, cells=1)


@pytest.mark.parametrize("changes, message", BAD)
def test_ratioed_mirror_refuses_and_draws_nothing(changes, message, empty_folder):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        ratioed_mirror(layout, "mirror", ratio=4, **size(**changes))
    assert_nothing_written(layout, empty_folder)


@pytest.mark.parametrize("ratio, message", BAD_RATIOS)
def test_ratioed_mirror_refuses_ratio(ratio, message, empty_folder):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        ratioed_mirror(layout, "mirror", ratio=ratio, **size())
    assert_nothing_written(layout, empty_folder)


@pytest.mark.parametrize("fingers, message", BAD_INPUT_FINGERS)
def test_ratioed_mirror_refuses_input_fingers(fingers, message, empty_folder):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        ratioed_mirror(layout, "mirror", ratio=4, input_fingers=fingers, **size())
    assert_nothing_written(layout, empty_folder)


@pytest.mark.parametrize("terminal", MIRROR_NETS)
@pytest.mark.parametrize("value", [None, ""], ids=["missing", "empty"])
def test_ratioed_mirror_without_a_net_for_every_terminal_draws_nothing(terminal, value, empty_folder):
    nets = dict(MIRROR_NETS)
    if value is None:
        del nets[terminal]
    else:
        nets[terminal] = value
    layout = new_layout()
    with pytest.raises(LayoutError, match=f"nets: no net name for {terminal}$"):
        ratioed_mirror(layout, "mirror", ratio=4, nets=nets, **size())
    assert_nothing_written(layout, empty_folder)


# JUST INSIDE THE LIMITS
@pytest.mark.parametrize("device, w, l", GOOD)
def test_sizes_at_the_limits_draw(device, w, l):
    check_mos(device, w, l, 2)
    layout = new_layout()
    pair = matched_pair(layout, "pair", device, w, l, 2)
    ring = guard_ring(layout, "ring", single_device(layout, "device", device, w, l))
    assert not pair.cell.is_empty()
    assert not ring.cell.is_empty()
    assert [(part.w, part.l) for part in pair.devices] == [(w, l)] * 4

    canvas = Canvas(layout, "row")
    row = mos_row(canvas, device, w, l, ["bottom", "top"])
    assert len(row.gates) == 2
    assert row.gates[0].width == pytest.approx(l)
    assert row.gates[0].height == pytest.approx(w)


def test_the_binless_length_passes_the_other_rules():
    check_mos(NFET, 2.0, round(BINLESS - GRID, 3))
    with pytest.raises(LayoutError, match="no model bin"):
        check_mos(NFET, 2.0, BINLESS)


# BUILT CELLS
@pytest.fixture(scope="module")
def built():
    return {name: build(name) for name in CELLS}


@pytest.mark.parametrize("name", CELLS)
def test_cell_has_one_top_cell(built, name):
    tops = built[name].top_cells()
    assert [cell.name for cell in tops] == [name]


@pytest.mark.parametrize("name", CELLS)
def test_ports_are_labelled_on_metal(built, name):
    layout = built[name]
    top = layout.top_cell()
    labels = {}
    for label_layer, metal_layer in METALS.items():
        metal = kdb.Region(top.begin_shapes_rec(layout.layer(*metal_layer)))
        for shape in top.shapes(layout.layer(*label_layer)).each():
            assert shape.is_text()
            point = shape.text.trans.disp
            assert metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count() > 0, shape.text.string
            labels.setdefault(shape.text.string, []).append(label_layer)
    assert set(labels) == PORTS[name]


@pytest.mark.parametrize("module", CELL_MODULES, ids=lambda module: module.__name__.rsplit(".", 1)[1])
def test_returned_area_is_the_bounding_box(module, monkeypatch):
    made = []

    def recorded(function):
        def call(*arguments, **keywords):
            primitive = function(*arguments, **keywords)
            box = primitive.cell.dbbox()
            made.append((function.__name__, primitive.area_um2, box.width() * box.height()))
            return primitive
        return call

    for name in ("matched_pair", "ratioed_mirror", "single_device", "guard_ring"):
        if hasattr(module, name):
            monkeypatch.setattr(module, name, recorded(getattr(primitives, name)))
    layout = module.build()

    assert made
    for function, area, box_area in made:
        assert abs(area - box_area) < 1e-6, f"{function}: {area} um2 returned, {box_area} um2 drawn"

    # the ring cell places two guard rings side by side; the other cells are a guard ring
    if module is not rastermatch.cells.ring:
        top = layout.top_cell().dbbox()
        assert made[-1][0] == "guard_ring"
        assert abs(made[-1][1] - top.width() * top.height()) < 1e-6



@pytest.mark.parametrize("nets", [{"da": "a", "db": "b", "ga": "c", "gb": "d"}, {"da": "a", "db": "b", "ga": "c", "gb": "d", "s": ""}])
def test_pair_without_a_net_for_every_terminal_draws_nothing(nets):
    layout = kdb.Layout()
    with pytest.raises(LayoutError, match="nets: no net name for s"):
        matched_pair(layout, "p", "nfet_01v8_lvt", 2.0, 0.5, 2, nets=nets)
    assert layout.cells() == 0


# RATIOED MIRROR
def units(order, drains):
    """The row as drain-sharing pairs, without the lone finger at each end that has a drain of its own."""
    if drains[0]:
        order = order[1:-1]
    assert all(order[i] == order[i + 1] for i in range(0, len(order), 2))
    return order[::2]


@pytest.mark.parametrize("input_fingers", [2, 4, 6, 8, 10, 12])
@pytest.mark.parametrize("ratio", range(1, 9))
def test_mirror_order_shares_drains_within_a_device(ratio, input_fingers):
    order, drains = mirror_order(ratio, input_fingers)
    assert order == order[::-1]
    assert (order.count("in"), order.count("out")) == (input_fingers, ratio * input_fingers)
    assert len(drains) == len(order) + 1
    assert all(drains[i] != drains[i + 1] for i in range(len(order)))
    for i in range(1, len(order)):
        if drains[i]:
            assert order[i - 1] == order[i], f"drain {i} lies between {order[i - 1]} and {order[i]}"
    # a lone finger at each end, with a drain of its own, belongs to the output device
    assert drains[0] == drains[-1]
    if drains[0]:
        assert order[0] == "out"
    assert len(units(order, drains)) * 2 + 2 * drains[0] == len(order)


@pytest.mark.parametrize("input_fingers", [4, 6, 8, 10, 12])
@pytest.mark.parametrize("ratio", range(1, 9))
def test_mirror_order_spreads_the_input_pairs(ratio, input_fingers):
    pairs = units(*mirror_order(ratio, input_fingers))
    inputs = [k for k, owner in enumerate(pairs) if owner == "in"]
    gaps = [b - a - 1 for a, b in zip(inputs, inputs[1:])]
    assert max(gaps) - min(gaps) <= 1, pairs
    if len(pairs) - len(inputs) >= len(inputs):
        assert min(gaps) >= 1, pairs


def draw_mirror(folder, ratio, input_fingers):
    """The mirror's returned and drawn areas, and its GDS."""
    layout = new_layout()
    mirror = ratioed_mirror(layout, "mirror", NFET, 2.0, 0.5, ratio, input_fingers)
    path = folder / f"mirror_{ratio}_{input_fingers}.gds"
    layout.write(str(path))
    box = mirror.cell.dbbox()
    return mirror.area_um2, box.width() * box.height(), path


@pytest.mark.parametrize("input_fingers", [2, 4])
@pytest.mark.parametrize("ratio", range(1, 9))
def test_every_ratio_draws_with_coincident_centroids(ratio, input_fingers, tmp_path):
    area, drawn_area, path = draw_mirror(tmp_path, ratio, input_fingers)
    offsets = group_offsets(path)
    assert list(offsets) == ["mirror"]
    assert offsets["mirror"] <= GRID * 1000

    # the gate texts give each device its fingers and each end its dummy
    group = Drawing(path).groups["mirror"]
    assert {name: len(gates) for name, gates in group.devices.items()} == \
        {"MI": input_fingers, "MO": ratio * input_fingers, "dummy": 2}
    assert area == pytest.approx(drawn_area, abs=1e-6)


def test_an_unbalanced_row_fails_the_centroid_rule(tmp_path, monkeypatch):
    def shifted(ratio, input_fingers):
        order, drains = mirror_order(ratio, input_fingers)
        # the input pair moved one pair to the right, which keeps every drain within a device
        middle = order.index("in")
        order[middle:middle + 4] = ["out", "out", "in", "in"]
        return order, drains

    monkeypatch.setattr(primitives, "mirror_order", shifted)
    *_, path = draw_mirror(tmp_path, 4, 2)
    assert group_offsets(path)["mirror"] > GRID * 1000


@pytest.mark.parametrize("ratio, input_fingers", [(1, 2), (3, 2), (4, 2), (8, 4)])
def test_mirror_device_list(ratio, input_fingers):
    mirror = ratioed_mirror(new_layout(), "mirror", NFET, 2.0, 0.5, ratio, input_fingers, nets=MIRROR_NETS,
                            devices=("MX", "MY"), group="test")
    assert [(part.name, part.fingers, part.dummy) for part in mirror.devices] == \
        [("MX", input_fingers, False), ("MY", ratio * input_fingers, False),
         ("test_dummy0", 1, True), ("test_dummy1", 1, True)]
    assert mirror.devices[0].nets == {"d": "a", "g": "c", "s": "d", "b": "vss"}
    assert mirror.devices[1].nets == {"d": "b", "g": "c", "s": "d", "b": "vss"}
    assert all((part.model, part.w, part.l) == (NFET, 2.0, 0.5) for part in mirror.devices)
    assert len(mirror.ties) == 2


def test_pmos_mirror_draws_with_coincident_centroids(tmp_path):
    layout = new_layout()
    mirror = guard_ring(layout, "mirror", ratioed_mirror(layout, "mirror_devices", PFET, 2.0, 0.5, 3, 2,
                                                         group="mirror"))
    path = tmp_path / "mirror.gds"
    layout.write(str(path))
    assert group_offsets(path, "mirror")["mirror"] <= GRID * 1000
    assert mirror.devices[0].nets["b"] == "vdd"


def test_mirror_test_cell_has_a_closed_tied_ring(built, tmp_path):
    path = tmp_path / "mirror.gds"
    built["mirror"].write(str(path))
    assert missing_rings(path) == []


@pytest.mark.parametrize("devices, message", [
    (("MI", "MI"), "not two distinct names"),
    (("MI",), "not two distinct names"),
    (("MI", "M O"), "not two distinct names"),
    (("mirror_dummy0", "MO"), "name of a dummy of mirror"),
    (("MI", "mirror_dummy1"), "name of a dummy of mirror"),
])
def test_ratioed_mirror_refuses_device_names(devices, message, empty_folder):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        ratioed_mirror(layout, "mirror", ratio=4, devices=devices, **size())
    assert_nothing_written(layout, empty_folder)
