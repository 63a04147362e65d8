# ==============================================================================
# test_divider_netlist.py : tapped divider netlist and its open-unit case
# ==============================================================================

import importlib.util
import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

spec = importlib.util.spec_from_file_location("divider_netlist",
                                              ROOT / "scripts" / "divider_netlist.py")
divider_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider_netlist)

UNIT = re.compile(r"^xr(\d+)\s+(\S+)\s+(\S+)\s+gnd\s+sky130_fd_pr__res_high_po\s", re.MULTILINE)


def units(text):
    return [(int(number), top, bottom) for number, top, bottom in UNIT.findall(text)]


class DividerNetlist(unittest.TestCase):

    def test_committed_files_are_current(self):
        self.assertEqual(divider_netlist.main(["--check"]), 0)

    def test_taps_give_their_levels(self):
        levels = {"tap92": 5.0, "tap68": 6.75, "tap66": 7.0, "tap65": 7.1, "tap56": 8.25}
        for name, height, _, _ in divider_netlist.TAPS:
            level = 1.2 * divider_netlist.UNITS / height
            with self.subTest(tap=name):
                self.assertLess(abs(level / levels[name] - 1), 0.01)
        self.assertEqual(divider_netlist.UNITS * 6, 66 * 35)

    def test_string_is_one_chain_of_equal_units(self):
        text = divider_netlist.divider_file()
        found = units(text)
        self.assertEqual(len(found), divider_netlist.UNITS)
        self.assertEqual(found[0][1], "vpgm")
        self.assertEqual(found[-1][2], "gnd")
        for (_, _, bottom), (_, top, _) in zip(found, found[1:]):
            self.assertEqual(bottom, top)
        lengths = set(re.findall(r"res_high_po w=1 l=(\S+)", text))
        self.assertEqual(lengths, {f"{divider_netlist.UNIT_L:g}"})

    def test_open_case_lacks_unit_one_only(self):
        found = units(divider_netlist.open_case_file())
        self.assertEqual([number for number, _, _ in found],
                         list(range(2, divider_netlist.UNITS + 1)))

    def test_ladder_follows_the_spans(self):
        # without loads each capacitor times its span is the same
        ladder = divider_netlist.ladder()
        spans = [(high - low) * farad for low, high, farad in ladder]
        self.assertAlmostEqual(spans[0], divider_netlist.SCALE_F)
        for before, after in zip(spans, spans[1:]):
            self.assertGreater(after, before)
            self.assertLess(after, 1.5 * before)

    def test_every_select_drives_one_switch(self):
        text = divider_netlist.divider_file()
        for _, _, select, _ in divider_netlist.TAPS:
            with self.subTest(select=select):
                self.assertEqual(len(re.findall(rf"^xmsw\d+\s+fb\s+{select}\s", text,
                                                re.MULTILINE)), 1)


if __name__ == "__main__":
    unittest.main()
