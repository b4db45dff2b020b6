"""Short tests of the SPICE writer of the routed sequencer on a small netlist."""

import importlib.util
import pathlib
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gates_to_spice", ROOT / "flow" / "gates_to_spice.py")
writer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(writer)

KIT = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=590000u
.ends
"""


def port(direction):
    return {"direction": direction}


def design():
    cells = {
        "inv": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [3]}},
        "load": {"type": "sky130_fd_sc_hd__clkbuf_1", "connections": {"A": [3]}},
        "fill": {"type": "sky130_fd_sc_hd__fill_1", "connections": {}},
        "decap": {"type": "sky130_fd_sc_hd__decap_3", "connections": {}},
    }
    library = {
        "sky130_fd_sc_hd__inv_1": {"ports": {"A": port("input"), "Y": port("output")}},
        "sky130_fd_sc_hd__clkbuf_1": {"ports": {"A": port("input"), "X": port("output")}},
        "sky130_fd_sc_hd__fill_1": {"ports": {}},
        "sky130_fd_sc_hd__decap_3": {"ports": {}},
    }
    top = {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "netnames": {},
        "cells": cells,
    }
    return {"modules": {"top": top, **library}}


class Writer(unittest.TestCase):
    def setUp(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "cells.spice"
            path.write_text(KIT)
            self.pins, self.empty = writer.cell_pins(path)

    def test_cells_without_devices_are_dropped(self):
        self.assertEqual(self.empty, {"sky130_fd_sc_hd__fill_1"})
        lines = writer.convert(design(), self.pins, self.empty, "top", ["vdd", "vss"])
        text = "\n".join(lines)
        self.assertNotIn("fill_1", text)
        self.assertIn("Xdecap_3_1 vss vss vdd vdd sky130_fd_sc_hd__decap_3", text)

    def test_open_output_gets_its_own_node(self):
        lines = writer.convert(design(), self.pins, self.empty, "top", ["vdd", "vss"])
        self.assertIn("Xclkbuf_1_1 y vss vss vdd vdd open_load_X sky130_fd_sc_hd__clkbuf_1", lines)

    def test_port_order_given(self):
        lines = writer.convert(design(), self.pins, self.empty, "top", ["vdd", "vss"], ["y", "a"])
        self.assertEqual(lines[0], ".subckt top vdd vss y a")
        lines = writer.convert(design(), self.pins, self.empty, "top", ["vdd", "vss"])
        self.assertEqual(lines[0], ".subckt top vdd vss a y")

    def test_port_order_must_name_every_port(self):
        with self.assertRaises(SystemExit):
            writer.convert(design(), self.pins, self.empty, "top", ["vdd", "vss"], ["a"])

    def test_open_input_fails(self):
        broken = design()
        del broken["modules"]["top"]["cells"]["inv"]["connections"]["A"]
        with self.assertRaises(SystemExit):
            writer.convert(broken, self.pins, self.empty, "top", ["vdd", "vss"])


if __name__ == "__main__":
    unittest.main()
