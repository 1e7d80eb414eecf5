"""Tests of the finger merge in the gate-netlist generator"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import gen_spice  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58"
NFET = "sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42"


def test_parallel_fingers_merge_either_way_round():
    lines = [".subckt inv A VGND VNB VPB VPWR Y",
             f"X0 Y A VPWR VPB {PFET}",
             f"X1 VPWR A Y VPB {PFET}",
             f"X2 Y A VPWR VPB {PFET}",
             f"X3 Y A VGND VNB {NFET}",
             ".ends inv"]
    merged = gen_spice.merge_fingers(lines)
    assert merged[0] == lines[0] and merged[-1] == lines[-1]
    assert merged[1] == f"X0 Y A VPWR VPB {PFET} m=3 mult=3"
    assert merged[2] == f"X3 Y A VGND VNB {NFET}"
    assert len(merged) == 4


def test_devices_that_differ_stay_apart():
    lines = [f"X0 Y A VPWR VPB {PFET}",
             f"X1 Y B VPWR VPB {PFET}",
             f"X2 Y A VPWR VPB {PFET.replace('l=150000u', 'l=180000u')}",
             f"X3 Y A VPWR VNB {PFET}"]
    assert gen_spice.merge_fingers(lines) == lines


def test_existing_multiplier_is_refused():
    with pytest.raises(gen_spice.NetlistError):
        gen_spice.merge_fingers([f"X0 Y A VPWR VPB {PFET} m=2"])


CELLS = {"sky130_fd_sc_hd__clkinv_16": {"pins": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                                        "lines": [".subckt sky130_fd_sc_hd__clkinv_16 A VGND VNB VPB VPWR Y",
                                                  ".ends"]}}


def routed(ports):
    body = "".join(f"  wire {port};\n" for port in ports)
    return (f"module chop_clock ({', '.join(ports)});\n{body}"
            "  sky130_fd_sc_hd__clkinv_16 p1_in_drv (.A(clk), .Y(p1_in));\nendmodule\n")


def test_split_phase_ports_in_any_order():
    ports = sorted(gen_spice.PORTS)
    deck, count, used = gen_spice.build(routed(ports), CELLS, "test")
    header = deck.splitlines()[1].split()
    print(header)
    assert header[2:-2] == gen_spice.PORTS
    assert "p1_out" in header and "p2b_in" in header and "p1" not in header
    assert "Xp1_in_drv clk vss vss vdd vdd p1_in sky130_fd_sc_hd__clkinv_16" in deck
    assert count == 1 and used == ["sky130_fd_sc_hd__clkinv_16"]


def test_single_phase_lines_are_refused():
    ports = [port for port in gen_spice.PORTS if not port.endswith("_out")]
    ports = [port.replace("_in", "") if port.startswith("p") else port for port in ports]
    with pytest.raises(gen_spice.NetlistError):
        gen_spice.build(routed(ports), CELLS, "test")
