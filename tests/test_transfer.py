"""Tests of the transfer bench's own helpers"""

import math

import pytest

from ampexcite import elements
from benches import transfer

HEADER = """* tt
.lib models mos_tt_mismatch
.option seed=3
.temp -40
.param vdd=3
.param dvdd=1.08
"""


def test_condition_is_read_from_the_header():
    assert transfer.condition_of(HEADER) == {"temp": -40.0, "vdd": 3.0, "dvdd": 1.08}


@pytest.mark.parametrize("broken", [HEADER.replace(".param dvdd=1.08\n", ""),
                                    HEADER + ".temp 125\n",
                                    HEADER.replace(".param vdd=3", ".param vdd=three")])
def test_header_without_a_single_clear_condition_fails(broken):
    with pytest.raises(transfer.BenchError):
        transfer.condition_of(broken)


def test_stimulus_decodes_the_binary_bits():
    lines = transfer.stimulus()
    source = next(line for line in lines if line.startswith("Bb2 "))
    expression = source.split("V = ")[1].replace("v(dvdd)", "1").replace("v(code)", "code").replace("floor", "math.floor")
    for code in range(64):
        assert eval(expression, {"math": math, "code": code}) == (code >> 2 & 1)
    assert lines[0] == "Vcode code 0 0"


def test_trim_levels_follow_the_code():
    commands = transfer.trim_levels(33, 16, 1.2)
    assert "alter vtg0 dc=1.2" in commands and "alter vtg1 dc=0" in commands and "alter vtg5 dc=1.2" in commands
    assert "alter vtu4 dc=1.2" in commands and "alter vtu3 dc=0" in commands
    assert len(commands) == 11


def test_trim_code_too_wide_fails():
    with pytest.raises(transfer.BenchError):
        transfer.trim_levels(64, 16, 1.2)
    with pytest.raises(transfer.BenchError):
        transfer.trim_levels(32, -1, 1.2)


def test_parse_values_by_name():
    found = transfer.parse_values(["noise", "i(vmeter) = 1.5e-09", "V(IOUTP) = 0.256"])
    assert found == {"i(vmeter)": 1.5e-09, "v(ioutp)": 0.256}


def test_garbled_value_fails():
    with pytest.raises(transfer.BenchError):
        transfer.parse_values(["i(vmeter) = banana"])


def test_largest_difference_in_lsb_either_way():
    built = {0: 0.0, 15: 15e-6, 16: 16e-6}
    assert transfer.largest_difference_lsb(built, {15: 15.2e-6, 16: 16.05e-6}) == pytest.approx(0.2)
    assert transfer.largest_difference_lsb(built, {15: 15.05e-6, 16: 15.8e-6}) == pytest.approx(0.2)


def test_difference_with_no_common_code_fails():
    with pytest.raises(transfer.BenchError):
        transfer.largest_difference_lsb({0: 0.0}, {15: 15e-6})


def operating_point(code, drains=2.0, cascode_vdsat=0.3, reference_cascode=(0.5, 0.2), common=0.6):
    values = {"v(avdd)": 3.3, "v(dvdd)": 1.2, "v(xdut.ru)": 2.0, "v(xdut.vbpb)": 2.0,
              "@n.xprobe_unary.nsg13_hv_pmos[vdss]": 0.5, "@n.xprobe_binary.nsg13_hv_pmos[vdss]": 0.3}
    for net in transfer.ARRAY_NETS:
        values[f"v(xdut.{net})"] = drains
    for kind in transfer.CASCODE_REPLICAS:
        values[f"@n.xprobe_{kind}.nsg13_hv_pmos[vdss]"] = cascode_vdsat
    for path in transfer.REFERENCE_CASCODES:
        values[transfer.device_probe(path, "sg13_hv_pmos", "vds").lower()] = reference_cascode[0]
        values[transfer.device_probe(path, "sg13_hv_pmos", "vdss").lower()] = reference_cascode[1]
    for channel in transfer.channel_names():
        values[f"v(xdut.xswitch.{channel}.com)"] = common
    return values


def test_margins_of_a_known_operating_point():
    worst = transfer.margins({0: operating_point(0)})
    assert worst["unit"][0] == pytest.approx(3.3 - 2.0 - 0.5)
    assert worst["cascode"][0] == pytest.approx(2.0 - 0.6 - 0.3)
    assert worst["reference"][0] == pytest.approx(0.3)
    assert worst["off_switch"][0] == pytest.approx(0.6)


def test_a_binary_cascode_uses_its_own_replica():
    point = operating_point(0)
    point["@n.xprobe_cascode_b2.nsg13_hv_pmos[vdss]"] = 1.3
    worst = transfer.margins({0: point})
    assert worst["cascode"][0] == pytest.approx(2.0 - 0.6 - 1.3)
    assert worst["cascode"][1] == "xsteerb2 cascode at code 0"


def test_schematic_channels_are_found_by_their_nets():
    switches = transfer.schematic_switches()
    first, last = switches.channel("xsteer1"), switches.channel("xsteerb3")
    assert first.probes["p"] == "@n.xdut.xswitch.xsteer1.xmp.nsg13_lv_pmos[ids]"
    assert first.common == "v(xdut.xswitch.xsteer1.com)" and first.source == "u1"
    assert last.probes["n"] == "@n.xdut.xswitch.xsteerb3.xmn.nsg13_lv_pmos[ids]" and last.source == "bn3"


FLAT_ARRAY = """.subckt switch_array {ports}
{devices}
.ends switch_array
"""


def flat_array(swap=None, drop=None):
    """A flat switch array as an extraction writes it: renumbered devices, nets named x1_n, one channel's
    switch written source first."""
    ports = " ".join(transfer.switch_array_netlist.ports())
    lines, index = [], 0
    for suffix, _, source in transfer.switch_array_netlist.channels():
        common = f"XSTEER{suffix}_COM"
        for side, output in (("P", "IOUTP"), ("N", "IOUTN")):
            if drop == (suffix, side):
                continue
            terminals = f"{common} G{side}{suffix} {output}" if swap == (suffix, side) else f"{output} G{side}{suffix} {common}"
            lines.append(f"X{index} {terminals} {common} sg13_lv_pmos w=4u l=0.13u")
            index += 1
        lines.append(f"X{index} {common} VBC {source} AVDD sg13_hv_pmos w=8u l=1u")
        index += 1
    return FLAT_ARRAY.format(ports=ports, devices="\n".join(lines))


def test_flat_channels_are_found_by_their_nets_with_either_orientation():
    switches = transfer.Switches.from_text(flat_array(swap=("7", "N")))
    seventh = switches.channel("xsteer7")
    assert seventh.common == "v(xdut.xswitch.xsteer7_com)" and seventh.source == "u7"
    assert seventh.probes["p"] == "@n.xdut.xswitch.x18.nsg13_lv_pmos[ids]"


def test_a_channel_missing_from_the_flat_array_fails():
    with pytest.raises(transfer.BenchError, match="gate gnb1"):
        transfer.Switches.from_text(flat_array(drop=("B1", "N")))
    with pytest.raises(transfer.BenchError):
        transfer.Switches.from_text("* no array here\n")


def test_margins_take_the_worst_device_and_code_in_either_order():
    low, high = operating_point(0), operating_point(1023)
    high["v(xdut.u7)"] = 2.5
    low["v(xdut.xswitch.xsteerb2.com)"] = 1.1
    for points in ({0: low, 1023: high}, {1023: high, 0: low}):
        worst = transfer.margins(points)
        assert worst["unit"][0] == pytest.approx(0.3) and worst["unit"][1] == "U7 source at code 1023"
        assert worst["off_switch"][0] == pytest.approx(0.1) and worst["off_switch"][1] == "xsteerb2 at code 0"


def test_a_binary_drain_uses_the_binary_unit_saturation_voltage():
    point = operating_point(0)
    point["v(xdut.bn2)"] = 2.9
    assert transfer.margins({0: point})["unit"][0] == pytest.approx(3.3 - 2.9 - 0.3)


def test_reference_cascode_in_triode_shows_a_negative_margin():
    worst = transfer.margins({0: operating_point(0, reference_cascode=(0.1, 0.2))})
    assert worst["reference"][0] == pytest.approx(-0.1)


def test_margins_with_a_missing_vector_fail():
    point = operating_point(0)
    del point["v(xdut.u63)"]
    with pytest.raises(KeyError):
        transfer.margins({0: point})
    with pytest.raises(transfer.BenchError):
        transfer.margins({})


def test_channels_from_points_follow_the_side_that_is_on():
    points = {}
    for code, volts in ((0, 0.5), (1023, 0.5), (511, 0.25)):
        values = {"v(ioutp)": volts if code else 0.0, "v(ioutn)": 0.5 - volts if code else 0.5}
        for channel, on in zip(transfer.channel_names(), elements.switched_on(code)):
            values[transfer.element_probe(channel, "p").lower()] = 16e-6 + 1e-9 * values["v(ioutp)"] if on else 0.0
            values[transfer.element_probe(channel, "n").lower()] = 0.0 if on else 16e-6 + 1e-9 * values["v(ioutn)"]
        points[code] = values
    channels = transfer.channels_from(points)
    assert channels[0].conductance == pytest.approx(1e-9, rel=1e-6)
    assert channels[0].at(0.0) == pytest.approx(16e-6, rel=1e-9)


def test_session_runs_commands_and_reports_values(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nV1 1 0 3\nR1 1 2 1k\nR2 2 0 2k\n.end\n")
    session = transfer.Session(deck, tmp_path / "divider.log")
    try:
        found = transfer.parse_values(session.run(["op", "print v(2)"]))
        assert found["v(2)"] == pytest.approx(2.0)
        session.run(["alter v1 dc=1.5", "op"])
        assert transfer.parse_values(session.run(["print v(2)"]))["v(2)"] == pytest.approx(1.0)
        with pytest.raises(transfer.BenchError):
            session.run(["print v(nowhere)"])
    finally:
        session.close()
    assert "v(2)" in (tmp_path / "divider.log").read_text()


def small_die(folder, text):
    def writer(nodesets, loads):
        deck = folder / f"small{loads}.sp"
        deck.write_text(text.replace(".end", "\n".join(nodesets) + "\n.end"))
        return deck
    return transfer.Die(writer, folder)


def test_die_reads_a_sweep_point_and_device_quantities(tmp_path):
    die = small_die(tmp_path, "* divider\nV1 1 0 3\nR1 1 2 1k\nR2 2 0 2k\n.end\n")
    try:
        die.session.run(["dc v1 1 2 1"])
        found = die._read(["v(2)", "@r2[i]"], 1)
        assert found["v(2)"] == pytest.approx(4 / 3, rel=1e-6)
        assert found["@r2[i]"] == pytest.approx(2 / 3e3, rel=1e-6)
        with pytest.raises(transfer.BenchError):
            die._read(["v(9)"], 1)
    finally:
        die.close()


def test_die_reloads_with_its_bias_as_nodesets(tmp_path):
    die = small_die(tmp_path, "* bias\nI1 0 iref 1m\nR1 iref 0 1k\nR2 iref xdut.xbias.vnc 1k\nR3 xdut.xbias.vnc 0 1k\n"
                              "R4 iref out 1k\nR5 out 0 1k\n.end\n")
    try:
        with pytest.raises(transfer.BenchError):
            die.guess()
        die.session.run(["op"])
        die.solved = 0
        die.guess()
        assert die.loads == 2 and die.deck.name == "small1.sp"
        text = die.deck.read_text()
        assert ".nodeset v(xdut.xbias.vnc)=" in text and ".nodeset v(iref)=" in text and "v(out)" not in text
        die.guess()
        assert die.loads == 2
    finally:
        die.close()


def test_a_circuit_with_no_operating_point_is_told_apart(tmp_path):
    die = small_die(tmp_path, "* floating node\nI1 0 1 1m\nC1 1 0 1p\n.end\n")
    try:
        with pytest.raises(transfer.NoSolution):
            die.session.run(["op"])
    finally:
        die.close()


def test_bias_nodesets_keep_the_bias_alone():
    text = ("* Intermediate Transient Solution\n.ic v(avdd) = 3.3\n.ic v(xdut.vbpu) = 1.70625\n"
            ".ic v(xdut.xbias.vnu) = 0.9\n.ic v(xdut.u5) = 2.0\n.ic v(ioutp) = 0.25\n.ic v(xdut.ru) = 2.1\n")
    assert transfer.bias_nodesets(text) == [".nodeset v(xdut.vbpu)=1.70625", ".nodeset v(xdut.xbias.vnu)=0.9",
                                            ".nodeset v(xdut.ru)=2.1"]


@pytest.mark.parametrize("text", ["* nothing\n", ".ic v(iref) = banana\n", ".ic iref 1\n", ".ic v(ioutp) = 0.2\n"])
def test_missing_or_garbled_bias_voltages_fail(text):
    with pytest.raises(transfer.BenchError):
        transfer.bias_nodesets(text)


def test_bias_nodesets_from_the_block_runs_take_the_instance_prefix():
    text = (".ic v(avdd) = 3.3\n.ic v(vbpu) = 1.7\n.ic v(xbias.vnu) = 0.9\n.ic v(u5) = 2.0\n"
            ".ic v(iref) = 1.1\n.ic v(s_u5) = 2.1\n.ic v(ru) = 2.2\n")
    assert transfer.bias_nodesets(text, prefix="xdut.") == [
        ".nodeset v(xdut.vbpu)=1.7", ".nodeset v(xdut.xbias.vnu)=0.9", ".nodeset v(iref)=1.1", ".nodeset v(xdut.ru)=2.2"]


def test_flips_between_codes():
    assert transfer.flips(14, 15) == [63]
    assert transfer.flips(0, 15) == [63, 64, 65, 66]
    assert transfer.flips(511, 512) == [31, 63, 64, 65, 66] == transfer.flips(512, 511)
    assert transfer.flips(0, 1023) == list(range(67))
    assert transfer.flips(700, 700) == []


@pytest.mark.parametrize("starts", [[0, 511], [511, 0]])
def test_route_starts_from_the_code_with_fewest_inputs_to_move(starts):
    assert transfer.route_order(1023, starts) == [511, 0]
    assert transfer.route_order(15, starts + [15]) == [0, 511]


@pytest.mark.parametrize("starts", [[13, 14], [14, 13]])
def test_route_starts_from_the_nearer_code_of_equal_moves(starts):
    assert transfer.route_order(15, starts) == [14, 13]


@pytest.mark.parametrize("starts", [[0, 32], [32, 0]])
def test_route_starts_from_the_lower_code_of_equal_moves_and_distance(starts):
    assert transfer.route_order(16, starts) == [0, 32]


def test_driven_nodes_are_those_that_sources_hold_against_ground():
    lines = ["Vavdd avdd 0 {vdd}", "Vmeter ioutp load 0", "Bt1 tin1 0 V = v(code) > 15.5 ? v(dvdd) : 0",
             "Rload load 0 500", "Xt1 t1 tin1 dvdd 0 sg13g2_buf_1", "Iref avdd iref 16u"]
    assert transfer.driven_nodes(lines) == {"avdd", "tin1"}
    deck = transfer.driven_nodes(transfer.harness() + transfer.trim_pins() + transfer.stimulus() + transfer.replicas())
    assert {"avdd", "dvdd", "code", "clk_source", "fault", "tgin5", "tuin0", "tin63", "bin3", "probe_u"} <= deck
    assert not {"ioutp", "ioutn", "load", "iref", "t1", "b0", "clk"} & deck


def test_solution_nodesets_leave_out_the_driven_nodes():
    text = ("* Intermediate Transient Solution\n.ic v(avdd) = 3.3\n.ic v(xdut.vbpu) = 1.70625\n"
            ".ic v(xdut.xswitch.xsteer3.com) = 0.66\n.ic v(tin1) = 1.2\n.ic v(ioutp) = 0.25\n")
    assert transfer.solution_nodesets(text, {"avdd", "tin1"}) == [
        ".nodeset v(xdut.vbpu)=1.70625", ".nodeset v(xdut.xswitch.xsteer3.com)=0.66", ".nodeset v(ioutp)=0.25"]


@pytest.mark.parametrize("text", ["* nothing\n", ".ic v(ioutp) = banana\n", ".ic ioutp 1\n", ".ic v(avdd) = 3.3\n"])
def test_missing_or_garbled_solution_fails(text):
    with pytest.raises(transfer.BenchError):
        transfer.solution_nodesets(text, {"avdd"})


def test_session_keeps_the_latest_setting_of_each_source_and_option(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nV1 1 0 3\nR1 1 2 1k\nR2 2 0 2k\n.end\n")
    session = transfer.Session(deck, tmp_path / "divider.log")
    try:
        session.run(["alter v1 dc=1.5", "option reltol=1e-4 abstol=1e-10", "op", "alter r2 4k", "alter v1 dc=2", "option reltol=1e-5"])
        assert session.settings() == ["option abstol=1e-10", "alter r2 4k", "alter v1 dc=2", "option reltol=1e-5"]
    finally:
        session.close()


def test_reload_keeps_every_source_that_was_altered(tmp_path):
    die = small_die(tmp_path, "* divider\nV1 1 0 3\nR1 1 2 1k\nR2 2 0 2k\n.end\n")
    try:
        die.session.run(["alter r2 4k", "alter v1 dc=1.5"])
        die._reload([".nodeset v(2)=1"])
        assert die.loads == 2 and ".nodeset v(2)=1" in die.deck.read_text()
        assert transfer.parse_values(die.session.run(["op", "print v(2)"]))["v(2)"] == pytest.approx(1.2)
    finally:
        die.close()


class SummingDie(transfer.Die):
    """The latch inputs alone, each into a virtual ground through a resistor of its weight."""

    @staticmethod
    def _vectors(extra=()):
        return ["i(vsum)", *extra]


def summing_die(folder, fault=False):
    """Die whose i(vsum) is 1.2 uA a code, and with a fault no operating point once line t1 is high."""
    deck = ["* latch inputs", "Vavdd avdd 0 3.3", "Vdvdd dvdd 0 1.2", "Rref avdd iref 1k", "Rsink iref 0 1k",
            *(line for line in transfer.trim_pins() if line.startswith("V")),
            *(line for line in transfer.stimulus() if not line.startswith("X")),
            "Vsum sum 0 0", *(f"Rt{line} tin{line} sum 62.5k" for line in range(1, 64)),
            *(f"Rb{bit} bin{bit} sum {1e6 / (1 << bit):g}" for bit in range(4))]
    if fault:
        deck += ["Bfault 0 fault I = v(tin1) > 0.6 ? 1m : v(fault) * 1m", "Cfault fault 0 1p"]

    def writer(nodesets, loads):
        path = folder / f"summing{loads}.sp"
        path.write_text("\n".join([*deck, *nodesets, ".end"]) + "\n")
        return path

    die = SummingDie(writer, folder)
    die.set_condition(**transfer.TRIM_CONDITION)
    return die


def test_route_reaches_the_operating_point_of_the_code(tmp_path):
    die = summing_die(tmp_path)
    try:
        direct = die.operate(700)["i(vsum)"]
        assert direct == pytest.approx(700 * 1.2e-6, rel=1e-9)
        assert die._route(700)["i(vsum)"] == pytest.approx(direct, rel=1e-9)
        assert die.routes == 1 and die.loads == 3 and die.known[die._key(700)]["i(vsum)"] == direct
    finally:
        die.close()
    assert "alter vcode dc=701" in (tmp_path / "summing0.log").read_text()
    start = (tmp_path / "summing1.sp").read_text()
    assert ".nodeset v(iref)=1.65" in start and "v(tin1)" not in start and "v(sum)" not in start

    # The die takes the bias of the routed point, as guess() would, and keeps its sources
    assert (tmp_path / "summing2.sp").read_text() == start
    assert "alter vtg5 dc=1.2" in (tmp_path / "summing2.log").read_text()


def test_a_die_with_its_bias_loads_again_as_it_was_after_a_route(tmp_path):
    die = summing_die(tmp_path)
    try:
        die.nodesets = [".nodeset v(iref)=1.6"]
        die._route(15)
        assert die.nodesets == [".nodeset v(iref)=1.6"]
        assert die.operate(16)["i(vsum)"] == pytest.approx(16 * 1.2e-6, rel=1e-9)
    finally:
        die.close()
    assert ".nodeset v(iref)=1.6\n" in (tmp_path / "summing2.sp").read_text()


def test_a_code_that_no_route_reaches_fails_and_says_what_was_tried(tmp_path):
    die = summing_die(tmp_path, fault=True)
    try:
        assert die.operate(15)["i(vsum)"] == pytest.approx(15 * 1.2e-6, rel=1e-9)
        with pytest.raises(transfer.NoSolution) as failure:
            die.operate(16)
        assert die.retries == 2 and die.routes == 0
    finally:
        die.close()
    assert str(failure.value) == (
        "no operating point at code 16, directly with the tolerances times 1, 3, 0.333333 or from the solution of a nearby code: "
        "code 17 found no operating point of its own; "
        "code 0 converged, and code 16 found no operating point from its solution; "
        "code 15 converged, and code 16 found no operating point from its solution; "
        "code 511 found no operating point of its own")
