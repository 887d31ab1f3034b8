import contextlib
import io
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import place  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "place")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def arrays_of(text):
    return place.place(place.read_cell(text))


def layout(row):
    return [(u.device.name, u.fingers, u.orientation, round(u.x, 3)) for u in row]


class KnownPlacement(unittest.TestCase):
    def test_pair_in_abba_rows(self):
        # two fingers each: AB over BA, every contact shared, pitch L + 0.29 = 0.79 um
        [pair] = arrays_of(read("pair.spice"))
        self.assertEqual((pair.kind, pair.merge, pair.count), ("pair", "port", 0))
        self.assertEqual(layout(pair.rows[0]), [("xa", 1, 0, 0.0), ("xb", 1, 1, 0.79)])
        self.assertEqual(layout(pair.rows[1]), [("xb", 1, 0, 0.0), ("xa", 1, 1, 0.79)])
        self.assertEqual(pair.rows[0][0].contacts() + pair.rows[0][1].contacts()[1:],
                         ["OUTN", "TAIL", "OUTP"])
        width, height = place.array_size(pair)
        self.assertAlmostEqual(width, 2 * 0.79 + 0.29)
        self.assertAlmostEqual(height, 2 * (2.0 + 0.32 + 0.165 + 0.13))

    def test_abba_pattern(self):
        self.assertEqual("".join(place.abba(8)), "ABBAABBA")
        self.assertEqual("".join(place.abba(6)), "ABBAAB")

    def test_mirror_shares_on_second_attempt(self):
        # output halves on both sides of the reference; the first try (drain first) fails
        [mirror] = arrays_of(read("mirror_shared.spice"))
        self.assertEqual((mirror.kind, mirror.merge, mirror.count), ("mirror", "port", 1))
        self.assertEqual(layout(mirror.rows[0]),
                         [("xo", 2, 1, 0.0), ("xr", 2, 1, 2.58), ("xo", 2, 1, 5.16)])
        nets = [u.contacts() for u in mirror.rows[0]]
        self.assertEqual(nets, [["VSS", "OUT", "VSS"], ["VSS", "REF", "VSS"],
                                ["VSS", "OUT", "VSS"]])


    def test_long_mirror_folds(self):
        # 28 fingers of 3.29 um make 92.4 um in one row; four rows come nearest 20 um
        [mirror] = arrays_of(read("long_mirror.spice"))
        self.assertEqual(len(mirror.rows), 4)
        for number, row in enumerate(mirror.rows):
            self.assertEqual(row[2].device.name, "xr")
            sides = [u.fingers for u in row if u.device.name == "xa"]
            self.assertEqual(sides, [2, 1] if number % 2 == 0 else [1, 2])
        for name, nf in (("xr", 4), ("xa", 12), ("xb", 12)):
            total = sum(u.fingers for row in mirror.rows for u in row if u.device.name == name)
            self.assertEqual(total, nf)


class SharingImpossible(unittest.TestCase):
    def test_well_merging_chosen(self):
        [mirror] = arrays_of(read("mirror_apart.spice"))
        self.assertEqual((mirror.merge, mirror.count), ("well", 2))
        # reference in the middle, one output each side, 0.30 um of diffusion between them
        self.assertEqual(layout(mirror.rows[0]),
                         [("xo1", 1, 1, 0.0), ("xr", 1, 0, 1.88), ("xo2", 1, 0, 3.76)])

    def test_short_gates_never_share_with_another_gate(self):
        a = place.Unit(place.Device("xa", "x1", "x2", "VSS", "VSS", "sky130_fd_pr__nfet_01v8",
                                    1, 0.15, 1), 1)
        b = place.Unit(place.Device("xb", "x2", "x1", "VSS", "VSS", "sky130_fd_pr__nfet_01v8",
                                    1, 0.15, 1), 1)
        self.assertFalse(place.shares(a, b, 0, 1))
        longer = place.Unit(place.Device("xb", "x2", "x1", "VSS", "VSS",
                                         "sky130_fd_pr__nfet_01v8", 1, 0.3, 1), 1)
        self.assertFalse(place.shares(a, longer, 0, 1))        # lengths differ


class Picks(unittest.TestCase):
    def test_widest_diode_is_reference_in_either_order(self):
        text = read("two_diodes.spice")
        lines = text.splitlines()
        swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:])
        for netlist in (text, swapped):
            [mirror] = arrays_of(netlist)
            names = [u.device.name for u in mirror.rows[0]]
            self.assertEqual(names[1], "xw")
            self.assertEqual(sorted(names), ["xn", "xo", "xw"])

    def test_row_height_and_array_width_take_the_largest(self):
        def unit(name, w, x):
            device = place.Device(name, "d", "g", "s", "VSS", "sky130_fd_pr__nfet_01v8",
                                  w, 1, 1)
            return place.Unit(device, 1, x=x)
        tall = 3.0 + 0.275 + 0.165 + 0.13
        for first, second in ((1.0, 3.0), (3.0, 1.0)):
            array = place.Array("single", [[unit("xa", first, 0.0), unit("xb", second, 1.88)]])
            self.assertAlmostEqual(place.array_size(array)[1], tall)
        narrow = [unit("xa", 1, 0.0)]
        wide = [unit("xb", 1, 0.0), unit("xc", 1, 1.88)]
        for rows in ([narrow, wide], [wide, narrow]):
            self.assertAlmostEqual(place.array_size(place.Array("single", rows))[0], 3.46)


class MirrorRow(unittest.TestCase):
    def test_couples_and_mirror_symmetric_row(self):
        cell = place.read_cell(read("latch_core.spice"))
        arrays = place.place(cell)
        partner = place.partners(cell, arrays)
        self.assertEqual(partner, {"X1": "X2", "X2": "X1", "Y1": "Y2", "Y2": "Y1"})
        rows = dict(place.floor_rows(arrays, partner))
        self.assertEqual(layout(rows["nmos_outer"]), [("xc", 1, 0, 0.0)])
        # inverters inside the reset devices, crossed pair sharing its source in the middle
        self.assertEqual(layout(rows["nmos"]),
                         [("xr1", 1, 1, 0.0), ("xi1", 1, 1, 1.03), ("xa", 1, 0, 2.06),
                          ("xb", 1, 1, 2.85), ("xi2", 1, 0, 4.23), ("xr2", 1, 0, 5.26)])
        self.assertEqual(rows["nmos"][0].contacts(), ["VSS", "X1"])
        self.assertEqual(rows["nmos"][-1].contacts(), ["X2", "VSS"])

    def test_drain_couples_of_pairs_only(self):
        self.assertEqual(place.drain_couples(arrays_of(read("pair.spice"))), [("OUTN", "OUTP")])
        # the mirror's outputs are no pair's drains
        self.assertEqual(place.drain_couples(arrays_of(read("mirror_shared.spice"))), [])
        with open(os.path.join(ROOT, "spice", "preamp.spice")) as f:
            self.assertEqual(place.drain_couples(arrays_of(f.read())), [("OUTN", "OUTP")])

    def test_second_pair_split_about_the_first(self):
        cell = place.read_cell(read("two_pairs.spice"))
        arrays = place.place(cell)
        rows = place.floor_rows(arrays, place.partners(cell, arrays))
        self.assertEqual([name for name, _ in rows], ["nmos"])
        row = rows[0][1]
        self.assertEqual(layout(row),
                         [("xc", 1, 1, 0.0), ("xa", 1, 0, 1.03), ("xb", 1, 1, 1.82),
                          ("xd", 1, 0, 3.2)])
        self.assertEqual(row[0].contacts(), ["VSS", "Q"])
        self.assertEqual(row[-1].contacts(), ["QB", "VSS"])


class Garbled(unittest.TestCase):
    def test_short_device_line_fails(self):
        with self.assertRaisesRegex(place.PlacementError, "drain gate source bulk model"):
            place.read_cell(read("garbled.spice"))

    def test_other_faults_fail(self):
        good = read("pair.spice")
        cases = {
            "no W": good.replace("W=4 L=0.5 nf=2\nxb", "L=0.5 nf=2\nxb"),
            "not a number": good.replace("L=0.5", "L=half", 1),
            ".ends missing": good.replace(".ends pair", ""),
            "not a 1.8 V kit MOSFET": good.replace("pfet_01v8_lvt", "pfet_g5v0d10v5", 1),
            "whole number": good.replace("nf=2", "nf=1.5", 1),
            "no .subckt": "* nothing\n",
        }
        for message, text in cases.items():
            with self.subTest(message):
                with self.assertRaisesRegex(place.PlacementError, message):
                    place.read_cell(text)

    def test_command_exits_non_zero(self):
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr), contextlib.redirect_stdout(io.StringIO()):
            status = place.main([os.path.join(CASES, "garbled.spice")])
        self.assertEqual(status, 1)
        self.assertIn("garbled.spice", stderr.getvalue())


class ProjectCells(unittest.TestCase):
    def test_preamp_groups(self):
        with open(os.path.join(ROOT, "spice", "preamp.spice")) as f:
            arrays = arrays_of(f.read())
        by_kind = {}
        for array in arrays:
            by_kind.setdefault(array.kind, []).append(array)
        [pair] = [a for a in by_kind["pair"] if {d.name for d in a.devices} == {"xpa", "xpb"}]
        self.assertEqual(pair.merge, "port")
        [tail] = [a for a in by_kind["mirror"] if a.devices[0].name == "xtr"]
        row = [u.device.name for u in tail.rows[0]]
        self.assertEqual(row[len(row) // 2], "xtr")
        self.assertEqual(tail.merge, "well")

    def test_merged_area_below_unmerged(self):
        for cell in ("preamp", "latch"):
            with open(os.path.join(ROOT, "spice", cell + ".spice")) as f:
                arrays = arrays_of(f.read())
            before = sum(w * h for w, h in map(place.unmerged_size, arrays))
            after = sum(w * h for w, h in map(place.array_size, arrays))
            self.assertLess(after, 0.6 * before, cell)


if __name__ == "__main__":
    unittest.main()
