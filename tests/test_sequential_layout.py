import pytest

from ratehalfclock.cells import build
from ratehalfclock.cells import detcg as clock_gate
from ratehalfclock.cells import dff as single_edge
from ratehalfclock.cells.sequential import SOURCE, Bus, Contact, Gap, Pair, Pin, Strip, Track, draw
from ratehalfclock.draw.wiring import Wiring, WiringError
from ratehalfclock.mag import GRID_NM, MagCell


def boxes(cell, layer):
    return [tuple(v * GRID_NM for v in box) for box in cell.rects.get(layer, [])]


@pytest.fixture
def wiring(template):
    cell = MagCell("rhc_test")
    cell.template = template
    return Wiring(cell)


# shapes and spacing
@pytest.mark.parametrize("box", [(0, 0, 172, 330), (0, 3, 170, 330), (0.0, 0, 170, 330)])
def test_off_grid_shape_is_refused(wiring, box):
    with pytest.raises(WiringError, match="off the 5 nm grid"):
        wiring.add("locali", "A", *box)


def test_empty_shape_is_refused(wiring):
    with pytest.raises(WiringError, match="empty"):
        wiring.add("locali", "A", 170, 0, 170, 330)


def test_two_nets_that_touch_are_refused(wiring):
    wiring.add("locali", "A", 0, 0, 170, 330)
    wiring.add("locali", "A", 170, 0, 340, 330)
    with pytest.raises(WiringError, match="locali of B .* touches A"):
        wiring.add("locali", "B", 340, 0, 510, 330)


@pytest.mark.parametrize("gap, fails", [(165, True), (170, False)])
def test_li1_spacing_limit(wiring, gap, fails):
    wiring.add("locali", "A", 0, 0, 170, 330)
    if fails:
        with pytest.raises(WiringError, match="too close to A"):
            wiring.add("locali", "B", 170 + gap, 0, 340 + gap, 330)
    else:
        wiring.add("locali", "B", 170 + gap, 0, 340 + gap, 330)


@pytest.mark.parametrize("dx, dy, fails", [(145, 150, True), (150, 145, True), (155, 145, False), (145, 155, False)])
def test_spacing_is_euclidean_at_corners(wiring, dx, dy, fails):
    wiring.add("poly", "A", 0, 0, 500, 500)
    box = (500 + dx, 500 + dy, 1000, 1000)
    if fails:
        with pytest.raises(WiringError, match="too close"):
            wiring.add("poly", "B", *box)
    else:
        wiring.add("poly", "B", *box)


def test_same_net_too_close_is_refused(wiring):
    wiring.add("metal1", "A", 0, 0, 500, 230)
    with pytest.raises(WiringError, match="metal1 of A .* too close to A"):
        wiring.add("metal1", "A", 600, 0, 1000, 230)


def test_met1_lies_on_a_template_track(wiring, template):
    bar = wiring.track("A", 3, [1000, 2000])
    middle = (bar[1] + bar[3]) // 2
    assert middle == template.track_offset + 3 * template.track_pitch
    assert [(box[1] + box[3]) // 2 for box in boxes(wiring.cell, "viali")] == [middle, middle]
    assert bar[0] == 1000 - 85 - 60 and bar[2] == 2000 + 85 + 60


@pytest.mark.parametrize("index", [0, 10, 11, -1])
def test_rail_and_outside_tracks_are_refused(wiring, index):
    with pytest.raises(WiringError, match="not an inner track"):
        wiring.track("A", index, [1000])


# a transmission gate, the smallest cell with a split gate
def gate_cell(template, sites=3, align="M1", pins=None, **pair):
    strip = Strip((Contact("A"), Pair("M1", "en", "enb", **pair), Contact("Z")), align=align)
    pins = pins if pins is not None else (Pin("A", "A"), Pin("en", "M1"), Pin("enb", "M1"),
                                         Pin("Z", "Z", direction="output"))
    return draw(template, "rhc_tg_test", sites, (strip,), (), pins)


def test_split_gate_gets_a_contact_on_each_side(template):
    cell = gate_cell(template)
    gate = cell.layout.gates["M1"]
    contacts = sorted(box for box in boxes(cell, "polycont") if gate.x0 <= box[0] and box[2] <= gate.x1)
    assert len(contacts) == 2
    below, above = contacts
    assert below[3] <= gate.spans["n"][0] - 190
    assert above[1] >= gate.spans["p"][1] + 235

    # the poly is cut in the gap between the bands
    polys = sorted(box for box in boxes(cell, "poly") if box[0] == gate.x0)
    assert len(polys) == 2
    assert polys[0][3] < template.nwell_bottom < polys[1][1]
    assert polys[1][1] - polys[0][3] >= 210


def test_pins_cover_site_centres(template):
    cell = gate_cell(template)
    centres = template.columns(cell.width)
    for port in cell.ports:
        if port.use in ("signal", "clock"):
            x0, x1 = port.box[0] * GRID_NM, port.box[2] * GRID_NM
            assert any(x0 <= c - 85 and c + 85 <= x1 for c in centres), port.name


def test_pin_that_reaches_no_site_centre_is_refused(template):
    # Unaligned, the gate sits between two site centres with a contact column over each.
    with pytest.raises(WiringError, match="pin en cannot reach a site-centre column"):
        gate_cell(template, align="")


def test_cell_too_narrow_is_refused(template):
    with pytest.raises(WiringError, match="do not fit 2 sites"):
        gate_cell(template, sites=2)


def test_device_outside_its_band_is_refused(template):
    with pytest.raises(WiringError, match="does not fit the device bands"):
        gate_cell(template, nmos_width=700)


@pytest.mark.parametrize("size", [{"length": 502}, {"nmos_width": 423}, {"pmos_width": 840.0}])
def test_off_grid_gate_is_refused(template, size):
    with pytest.raises(WiringError, match="M1 has a size of .* off the 5 nm grid"):
        gate_cell(template, **size)


# diffusion steps between devices of unequal width
def two_gates(template, first, second):
    strip = Strip((Contact("A"), Pair("M1", "A", pmos_width=first), Contact(SOURCE),
                   Pair("M2", "A", pmos_width=second), Contact("Z")))
    routes = (Gap("A", ("A", "M1")), Track("A", 4, ("M1", "M2")))
    return draw(template, "rhc_step_test", 6, (strip,), routes, (Pin("A", "A"), Pin("Z", "Z")))


@pytest.mark.parametrize("first, second, apart", [(840, 840, 280), (840, 420, 325), (420, 840, 325)])
def test_gates_move_apart_where_the_diffusion_steps(template, first, second, apart):
    cell = two_gates(template, first, second)
    gates = cell.layout.gates
    assert gates["M2"].x0 - gates["M1"].x1 == apart

    # the wider device keeps 250 nm of its own width past its gate, the narrower runs on
    wide, narrow = ("M1", "M2") if first > second else ("M2", "M1")
    pdiff = boxes(cell, "mvpdiff")
    top = template.pdiff_bottom + max(first, second)
    reach = [box for box in pdiff if box[3] == top]
    if first != second:
        assert len(reach) == 1
        if wide == "M1":
            assert reach[0][2] == gates["M1"].x1 + 250
        else:
            assert reach[0][0] == gates["M2"].x0 - 250
        assert gates[narrow].x0 - 75 >= reach[0][2] or reach[0][0] >= gates[narrow].x1 + 75


# routes
def test_gap_bar_over_another_net_is_refused(template):
    strip = Strip((Contact("A"), Pair("M1", "x"), Contact("B"), Pair("M2", "A"), Contact("C")))
    routes = (Gap("A", ("A", "M2")),)
    pins = (Pin("B", "B"), Pin("C", "C"), Pin("x", "M1"))
    with pytest.raises(WiringError, match="locali of A .* touches B"):
        draw(template, "rhc_cross_test", 6, (strip,), routes, pins)


def test_net_left_in_pieces_is_refused(template):
    strip = Strip((Contact("A"), Pair("M1", "x"), Contact("B"), Pair("M2", "A"), Contact("C")))
    with pytest.raises(WiringError, match="net A is left in 2 pieces"):
        draw(template, "rhc_open_test", 6, (strip,), (), (Pin("B", "B"), Pin("C", "C"), Pin("x", "M1")))


def test_net_with_one_terminal_and_no_pin_is_refused(template):
    with pytest.raises(WiringError, match="net Z reaches only Z"):
        gate_cell(template, pins=(Pin("A", "A"), Pin("en", "M1"), Pin("enb", "M1")))


def test_net_on_one_contact_between_two_gates_is_accepted(template):
    # mid joins the two devices of a series stack, so it needs no route and no pin
    strip = Strip((Contact(SOURCE, "left"), Pair("M1", "A"), Contact("mid"), Pair("M2", "B"),
                   Contact(SOURCE, "right")))
    cell = draw(template, "rhc_stack_test", 5, (strip,), (), (Pin("A", "M1"), Pin("B", "M2")))
    assert cell.layout.columns["mid"].contact.net == "mid"


@pytest.mark.parametrize("route, message", [
    (Gap("A", ("A", "M9")), "names M9, which has no A terminal"),
    (Track("enb", 5, ("Z",)), "names Z, which has no enb terminal"),
    (Bus("en", "M1", "A"), "names A, which has no en terminal"),
])
def test_route_naming_a_wrong_terminal_is_refused(template, route, message):
    strip = Strip((Contact("A"), Pair("M1", "en", "enb"), Contact("Z")), align="M1")
    pins = (Pin("A", "A"), Pin("en", "M1"), Pin("enb", "M1"), Pin("Z", "Z"))
    with pytest.raises(WiringError, match=message):
        draw(template, "rhc_tg_test", 3, (strip,), (route,), pins)


def test_bus_to_a_split_gate_is_refused(template):
    strip = Strip((Contact("en"), Pair("M1", "en", "enb"), Contact("Z")), align="M1")
    pins = (Pin("enb", "M1"), Pin("Z", "Z"))
    with pytest.raises(WiringError, match="M1 is not a whole gate on en"):
        draw(template, "rhc_tg_test", 3, (strip,), (Bus("en", "M1", "en"),), pins)


def test_contact_names_must_be_unique(template):
    strip = Strip((Contact(SOURCE), Pair("M1", "A"), Contact(SOURCE)))
    with pytest.raises(WiringError, match="source names two columns"):
        draw(template, "rhc_twice_test", 3, (strip,), (), (Pin("A", "M1"),))


@pytest.mark.parametrize("items, message", [
    ((Contact("A"), Pair("M1", "A")), "must run contact, gate"),
    ((Contact("A"), Contact("B"), Contact("C")), "item 1 should be a Pair"),
])
def test_strip_out_of_order_is_refused(template, items, message):
    with pytest.raises(WiringError, match=message):
        draw(template, "rhc_order_test", 3, (Strip(items),), (), ())


# the sequential cells: sites, split gates, met1 bars and signal pins of each
FLOP_PINS = (("D", "input", "signal"), ("CLK", "input", "clock"), ("Q", "output", "signal"))
SEQUENTIAL = {
    "rhc_detff_1": (24, ("M3", "M6", "M9", "M10"), 4, FLOP_PINS),
    "rhc_dff_1": (21, ("M3", "M6"), 4, FLOP_PINS),
    "rhc_detcg_1": (37, ("M5", "M6", "M7", "M10", "M13", "M14"), 9,
                    (("EN", "input", "signal"), ("CLK", "input", "clock"), ("GCLK", "output", "clock"))),
}


@pytest.fixture(scope="module", params=list(SEQUENTIAL))
def sequential(request, template):
    return build(request.param, template)


def test_sequential_width_in_sites(sequential, template):
    assert sequential.width == SEQUENTIAL[sequential.name][0] * template.site_width
    assert sequential.layout.end + template.side_margin <= sequential.width


def test_sequential_devices_stay_in_their_bands(sequential, template):
    for layer, low, high in (("mvndiff", template.ndiff_bottom, template.ndiff_top),
                             ("mvpdiff", template.pdiff_bottom, template.pdiff_top)):
        for x0, y0, x1, y1 in boxes(sequential, layer):
            assert low <= y0 < y1 <= high
            assert template.side_margin <= x0 < x1 <= sequential.width - template.side_margin


def test_sequential_split_gates_have_two_contacts(sequential):
    contacts = boxes(sequential, "polycont")
    split = SEQUENTIAL[sequential.name][1]
    assert sorted(name for name, gate in sequential.layout.gates.items() if gate.pair.split) == sorted(split)
    for name in split:
        gate = sequential.layout.gates[name]
        mine = [box for box in contacts if gate.x0 <= box[0] and box[2] <= gate.x1]
        assert len(mine) == 2, name
        assert min(box[3] for box in mine) < gate.spans["n"][0] < gate.spans["p"][1] < max(box[1] for box in mine)


def test_sequential_met1_lies_on_inner_tracks(sequential, template):
    tracks = template.tracks()[1:-1]
    width = sequential.width
    rails = {(0, -240, width, 240), (0, template.height - 240, width, template.height + 240)}
    bars = [box for box in boxes(sequential, "metal1") if box not in rails]
    assert len(bars) == SEQUENTIAL[sequential.name][2]
    for x0, y0, x1, y1 in bars:
        assert (y0 + y1) // 2 in tracks
        assert 0 < x0 and x1 < width


def test_sequential_pins_cover_site_centres(sequential, template):
    centres = template.columns(sequential.width)
    signals = [port for port in sequential.ordered_ports() if port.use in ("signal", "clock")]
    assert [(port.name, port.direction, port.use) for port in signals] == list(SEQUENTIAL[sequential.name][3])
    for port in signals:
        assert port.layer == "locali"
        x0, x1 = port.box[0] * GRID_NM, port.box[2] * GRID_NM
        assert any(x0 <= c - 85 and c + 85 <= x1 for c in centres), port.name


# the single-edge flip-flop
@pytest.fixture(scope="module")
def dff(template):
    return build("rhc_dff_1", template)


def test_dff_does_not_fit_one_site_less(template):
    with pytest.raises(WiringError, match="do not fit 20 sites"):
        draw(template, "rhc_dff_1", single_edge.SITES - 1, single_edge.STRIPS, single_edge.ROUTES,
             single_edge.PINS)


def test_dff_data_and_output_pins_take_the_cell_edges(dff, template):
    ports = {port.name: [v * GRID_NM for v in port.box] for port in dff.ports}
    centres = template.columns(dff.width)
    assert ports["D"][0] <= centres[0] - 85 and centres[0] + 85 <= ports["D"][2]
    assert ports["Q"][0] <= centres[-1] - 85 and centres[-1] + 85 <= ports["Q"][2]
    assert ports["D"][0] >= 85 and ports["Q"][2] <= dff.width - 85


def test_dff_store_s_keeps_a_track_clear_of_the_clocks(dff, template):
    metal = [shape for shape in dff.layout.wiring.shapes
             if shape.layer == "metal1" and shape.net not in ("VGND", "VPWR")]
    tracks = {}
    for shape in metal:
        middle = (shape.box[1] + shape.box[3]) // 2
        tracks.setdefault(shape.net, set()).add((middle - template.track_offset) // template.track_pitch)
    assert tracks == {"clkn": {4, 6}, "clkp": {5}, "store_s": {8}}

    (store,) = [shape.box for shape in metal if shape.net == "store_s"]
    for shape in metal:
        if shape.net in ("clkn", "clkp") and shape.box[0] < store[2] and store[0] < shape.box[2]:
            assert store[1] - shape.box[3] >= template.track_pitch


# the dual-edge clock gate
@pytest.fixture(scope="module")
def gate(template):
    return build("rhc_detcg_1", template)


def met1_tracks(cell, template):
    tracks = {}
    for shape in cell.layout.wiring.shapes:
        if shape.layer == "metal1" and shape.net not in ("VGND", "VPWR"):
            middle = (shape.box[1] + shape.box[3]) // 2
            tracks.setdefault(shape.net, set()).add((middle - template.track_offset) // template.track_pitch)
    return tracks


def test_gate_does_not_fit_one_site_less(template):
    with pytest.raises(WiringError, match="do not fit 36 sites"):
        draw(template, "rhc_detcg_1", clock_gate.SITES - 1, clock_gate.STRIPS, clock_gate.ROUTES,
             clock_gate.PINS)


def test_gate_output_inverter_has_three_fingers(gate, template):
    fingers = sorted((g for g in gate.layout.gates.values() if g.pair.nmos == "mux"), key=lambda g: g.x0)
    assert len(fingers) == 3
    for finger in fingers:
        assert not finger.pair.split
        assert (finger.pair.length, finger.pair.nmos_width, finger.pair.pmos_width) == (500, 620, 1000)

    # drains and sources alternate, and the fingers share them
    columns = sorted(gate.layout.columns.values(), key=lambda c: c.x)
    beside = [c.contact.net for c in columns if fingers[0].x0 - 300 < c.x < fingers[-1].x1 + 100]
    assert beside == ["GCLK", SOURCE, "GCLK", SOURCE]

    # one mux bar reaches every finger's gate contact
    vias = [shape.box for shape in gate.layout.wiring.shapes
            if shape.layer == "viali" and shape.net == "mux" and shape.box[0] > fingers[0].x0]
    assert sorted((box[0] + box[2]) // 2 for box in vias) == [finger.centre for finger in fingers]
    assert met1_tracks(gate, template)["mux"] == {8}


def test_gate_clock_tracks_are_not_side_by_side(gate, template):
    tracks = met1_tracks(gate, template)
    assert tracks == {"enn": {1, 8}, "clkn": {2, 6}, "next": {3}, "clkp": {4}, "GCLK": {5}, "EN": {7},
                      "mux": {8}}
    clocks = sorted(tracks["clkn"] | tracks["clkp"])
    assert all(upper - lower > 1 for lower, upper in zip(clocks, clocks[1:]))


def test_gate_xor_takes_en_between_the_enn_tracks(gate, template):
    # the nmos half of M5 is on enn and of M6 on EN, each below its pmos half
    m5, m6 = gate.layout.gates["M5"], gate.layout.gates["M6"]
    assert (m5.pair.nmos, m5.pair.pmos_net, m6.pair.nmos, m6.pair.pmos_net) == ("enn", "EN", "EN", "enn")
    tracks = met1_tracks(gate, template)
    assert min(tracks["enn"]) < min(tracks["EN"]) == max(tracks["EN"]) < max(tracks["enn"])
