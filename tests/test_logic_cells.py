"""Every kit cell of the synthesised logic is simulated from its extracted layout."""
import os
import re
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "logic", "sar_ctrl.spice")
CONFIG = os.path.join(ROOT, "signoff", "zanrailsar.toml")
BENCHES = os.path.join(ROOT, "benches")


def used_cells(text):
    cells = set(re.findall(r"^x\S+\s.*\s(sky130_fd_sc_hd__\w+)\s*$", text, re.M))
    if not cells:
        raise ValueError("no kit cell instance in the logic's netlist")
    return cells


def extracted_cells(config):
    return {c["name"] for c in config.get("cell", []) if c.get("parasitics") == "c"}


class LogicCells(unittest.TestCase):
    def test_every_used_cell_is_listed(self):
        # built by make; a missing build fails here rather than passing on an empty list
        with open(NETLIST) as f:
            used = used_cells(f.read())
        with open(CONFIG, "rb") as f:
            listed = extracted_cells(tomllib.load(f))
        self.assertEqual(sorted(used - listed), [])

    def test_every_bench_cell_is_listed(self):
        used = set()
        for name in sorted(os.listdir(BENCHES)):
            if name.endswith((".sp", ".spice")):
                with open(os.path.join(BENCHES, name)) as f:
                    used |= set(re.findall(r"^x\S+\s.*\s(sky130_fd_sc_hd__\w+)\s*$", f.read(), re.M))
        self.assertTrue(used, "no bench instantiates a kit cell")
        with open(CONFIG, "rb") as f:
            listed = extracted_cells(tomllib.load(f))
        self.assertEqual(sorted(used - listed), [])

    def test_reader_finds_instances(self):
        text = "x0 A VSS VSS VDDD VDDD Y sky130_fd_sc_hd__inv_1\nx1 A B VSS VSS VDDD VDDD Y sky130_fd_sc_hd__nand2_1\n"
        self.assertEqual(used_cells(text), {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"})

    def test_empty_netlist_fails(self):
        with self.assertRaises(ValueError):
            used_cells(".subckt sar_ctrl CLK\n.ends\n")

    def test_cell_without_extraction_is_not_counted(self):
        config = {"cell": [{"name": "a", "parasitics": "c"}, {"name": "b", "schematic": ""}]}
        self.assertEqual(extracted_cells(config), {"a"})


if __name__ == "__main__":
    unittest.main()
