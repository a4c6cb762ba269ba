"""Tests of the csa netlist writer and of circuits/csa.sp"""

import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from ampexcite import csa_netlist as net
from ampexcite import sequence as seq

REPOSITORY = Path(__file__).resolve().parent.parent
CIRCUIT = REPOSITORY / "circuits" / "csa.sp"


@pytest.fixture(scope="module")
def generated():
    print("building a placement with a short search")
    grid = seq.Grid()
    model = seq.GradientModel(grid)
    chosen = seq.choose(seq.candidates(grid, model, seeds=2, iterations=500))
    units = seq.placement(grid, chosen.orders)
    return net.render(grid, units, chosen.family)


@pytest.fixture(scope="module")
def committed():
    if not CIRCUIT.is_file():
        pytest.fail(f"{CIRCUIT} is missing; rebuild it with python3 -m ampexcite.csa_netlist")
    return CIRCUIT.read_text()


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return [line for line in lines if line and not line.startswith("*")]


def unit_counts(text):
    counts = Counter()
    for line in logical_lines(text):
        words = line.split()
        if words[0].upper().startswith("X") and len(words) > 5 and words[5] == "sg13_hv_pmos":
            counts[(words[1], words[2])] += 1
    return counts


def check_structure(text):
    counts = unit_counts(text)
    for k in range(1, 64):
        assert counts[(f"U{k}", "VBPU")] == 4, k
    for i in range(4):
        assert counts[(f"BN{i}", "VBPB")] == 2 ** i, i
    assert counts[("RU", "VBPU")] == 64
    assert counts[("RB", "VBPB")] == 4
    assert counts[("AVDD", "AVDD")] == 97
    assert sum(counts.values()) == 252 + 15 + 64 + 4 + 97
    assert not re.search(r"(^|\s)m\s*=", text, re.IGNORECASE | re.MULTILINE)
    subckt = [line for line in logical_lines(text) if line.lower().startswith(".subckt")]
    assert len(subckt) == 1
    assert subckt[0].split()[1:] == ["csa"] + net.PORTS
    for line in logical_lines(text):
        if line.split()[0].upper().startswith("X") and "sg13_hv_pmos" in line:
            for key in ("w=2u", "l=6u", "ng=1", "as=", "ad=", "ps=", "pd="):
                assert key in line, line


def test_generated_netlist_structure(generated):
    check_structure(generated)
    assert net.check_netlist(generated) == []


def test_committed_netlist_structure(committed):
    assert committed.splitlines()[0].startswith("* csa")
    assert "python3 -m ampexcite.csa_netlist" in committed.splitlines()[0]
    check_structure(committed)
    assert net.check_netlist(committed) == []


def test_port_order():
    assert net.PORTS[:5] == ["AVDD", "VBPU", "VBPB", "RU", "RB"]
    assert net.PORTS[5] == "U1" and net.PORTS[67] == "U63"
    assert net.PORTS[68:] == ["BN0", "BN1", "BN2", "BN3"]


def test_drawn_array_carries_no_wire_loads(generated, committed):
    for text in (generated, committed):
        assert "cparasitic" not in text
        assert not [line for line in logical_lines(text) if line.split()[0].upper().startswith("XC")]


@pytest.mark.parametrize("fault, expected", [
    (lambda t: t.replace("ng=1 as=", "ng=1 m=2 as=", 1), "m= found"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("XU7_")), "U7 has 0"),
    (lambda t: re.sub(r"(?m)^(XU1_\S+ .*)w=2u", r"\1w=4u", t, count=1), "unit size differs"),
    (lambda t: t.replace(".ends csa", "garbage here\n.ends csa"), "unparsed line"),
    (lambda t: t.replace(" BN3\n", "\n", 1), "port list differs"),
    (lambda t: t.replace(".ends csa", "XCU1 U1 AVDD cparasitic c=40f\n.ends csa"), "estimated wire load"),
])
def test_check_netlist_reports_faults(generated, fault, expected):
    faults = net.check_netlist(fault(generated))
    assert any(expected in f for f in faults), faults


def _spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so the kit models cannot be loaded")
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    if not (osdi / "psp103.osdi").is_file():
        pytest.fail(f"kit models missing under {osdi}")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {osdi / 'psp103.osdi'}\n")
    return Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def test_netlist_carries_16_ua_per_source_at_tt(tmp_path, committed):
    # VBPU and VBPB give 4 uA and 1 uA per unit at tt with the drains 1.2 V below AVDD
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = _spiceinit(tmp_path)
    nets = net.PORTS[3:]
    deck = ["* csa op at tt",
            f".lib {models}/cornerMOShv.lib mos_tt",
            f".lib {models}/cornerCAP.lib cap_typ",
            f".include {CIRCUIT}",
            ".temp 27",
            "VAVDD AVDD 0 3.3", "VBPU VBPU 0 1.706", "VBPB VBPB 0 2.181"]
    deck += [f"VD{n} {n} 0 2.1" for n in nets]
    deck += ["XDUT AVDD VBPU VBPB " + " ".join(nets) + " csa",
             ".control", "op"] + [f"print i(VD{n})" for n in nets] + [".endc", ".end"]
    (tmp_path / "csa_op.sp").write_text("\n".join(deck) + "\n")
    print("running ngspice on circuits/csa.sp")
    result = subprocess.run(["ngspice", "-b", "csa_op.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    found = {m.group(1).upper(): float(m.group(2))
             for m in re.finditer(r"i\(vd(\w+)\) = (\S+)", result.stdout)}
    assert len(found) == len(nets), result.stdout[-2000:]
    for k in range(1, 64):
        assert found[f"U{k}"] == pytest.approx(16e-6, rel=0.01), k
    assert found["RU"] == pytest.approx(256e-6, rel=0.01)
    assert found["RB"] == pytest.approx(4e-6, rel=0.01)
    for i in range(4):
        assert found[f"BN{i}"] == pytest.approx(2 ** i * 1e-6, rel=0.01), i
