"""Tests of the written switch array"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def netlist():
    return (ROOT / "circuits" / "switch_array.sp").read_text()


def test_ports_in_their_fixed_order():
    text = netlist().replace("\n+", " ")
    ports = re.search(r"(?m)^\.subckt switch_array (.*)$", text)[1].split()
    expected = ([f"T{line}" for line in range(1, 64)] + [f"B{bit}" for bit in range(4)] + [f"U{line}" for line in range(1, 64)]
                + [f"BN{bit}" for bit in range(4)] + ["VBC", "CLK", "FAULT", "PD", "CKD", "IOUTP", "IOUTN", "AVDD", "DVDD", "DVSS"])
    assert ports == expected


def test_every_channel_pairs_its_latch_with_its_source():
    text = netlist()
    for line in range(1, 64):
        assert re.search(rf"(?m)^XLATCH{line} T{line} CK CKB GP{line} GN{line} DVDD DVSS latch$", text)
        assert re.search(rf"(?m)^XSTEER{line} U{line} VBC GP{line} GN{line} IOUTP IOUTN AVDD steer$", text)
    for bit in range(4):
        assert re.search(rf"(?m)^XLATCHB{bit} B{bit} CK CKB GPB{bit} GNB{bit} DVDD DVSS latch$", text)
        assert re.search(rf"(?m)^XSTEERB{bit} BN{bit} VBC GPB{bit} GNB{bit} IOUTP IOUTN AVDD steer$", text)


def test_one_clock_driver_and_no_multiplier():
    text = netlist()
    assert len(re.findall(r"(?m)^X\S+ .* clock$", text)) == 1
    assert len(re.findall(r"(?m)^XLATCH", text)) == 67 and len(re.findall(r"(?m)^XSTEER", text)) == 67
    assert not re.search(r"(?i)\bm\s*=", text)


def test_clock_driver_takes_the_fault_hold():
    assert re.search(r"(?m)^XCLOCK CLK FAULT PD CK CKB CKD DVDD DVSS clock$", netlist())
