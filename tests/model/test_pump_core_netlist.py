# ==============================================================================
# test_pump_core_netlist.py : diode rewrite of the extracted pump core
# ==============================================================================

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import pump_core_netlist as netlist

CARD = (8.5204e-17, "sw_func_nsd_pw_cj", "0.0002493")

EXTRACTED = """* pump_core, extracted by Magic
.subckt pump_core clk_a clk_b vin vpgm vcc gnd
X0 vcc a_odd2 a_odd3 vcc sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X1 a_odd3 a_odd2 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X2 a1 a2 sky130_fd_pr__diode_pw2nd_11v0 perim=20 area=25
X3 a2 a3 sky130_fd_pr__diode_pw2nd_11v0 perim=40 area=100
C0 a1 gnd 1.5f
.ends
"""

SCHEMATIC = """xda0  vin  a1    sky130_fd_pr__diode_pw2nd_11v0 area=25 perim=20 rs_int=981
xda1  a1   a2
+     sky130_fd_pr__diode_pw2nd_11v0 area=25 perim=20 rs_int=981
"""


def rewritten(text=EXTRACTED, product=981.0):
    lines, diodes = netlist.rewrite(text.splitlines(keepends=True), CARD, product)
    return "".join(lines), diodes


def line_of(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


class Scaling(unittest.TestCase):

    def test_card_divides_by_the_area(self):
        self.assertAlmostEqual(netlist.series_resistance(981, 25), 39.24)
        self.assertAlmostEqual(netlist.series_resistance(981, 100), 9.81)
        self.assertAlmostEqual(netlist.rs_int_for(39.24, 25), 981)

    def test_schematic_product(self):
        self.assertEqual(netlist.resistance_area(SCHEMATIC), 981)

    def test_schematic_diodes_that_disagree(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.resistance_area(SCHEMATIC + "xda2  a2  a3  sky130_fd_pr__diode_pw2nd_11v0 "
                                                "area=25 perim=20 rs_int=490\n")


class Rewrite(unittest.TestCase):

    def test_known_answer(self):
        text, diodes = rewritten()
        self.assertEqual(diodes, 2)
        self.assertEqual(line_of(text, "X2"),
                         "X2 a1 a2 sky130_fd_pr__diode_pw2nd_11v0 area=25 perim=0 rs_int=981")
        sidewall = line_of(text, "Csw_X2").split()
        self.assertEqual(sidewall[1:3], ["a1", "a2"])
        self.assertAlmostEqual(float(sidewall[3]), 20 * 8.5204e-17, delta=1e-21)
        self.assertEqual(sidewall[4:], ["scale={sw_func_nsd_pw_cj}", "tc1=0.0002493"])

    def test_diode_of_another_area(self):
        # 981 Ohm um2 is 9.81 Ohm at 100 um2, and the card divides by the
        # area itself, so rs_int stays the product
        text, _ = rewritten()
        fields = dict(field.split("=") for field in line_of(text, "X3").split()[4:])
        self.assertEqual(fields["area"], "100")
        self.assertAlmostEqual(netlist.series_resistance(float(fields["rs_int"]), 100), 9.81)
        sidewall = float(line_of(text, "Csw_X3").split()[3])
        self.assertAlmostEqual(sidewall, 40 * 8.5204e-17, delta=1e-21)

    def test_product_follows_the_schematic(self):
        text, _ = rewritten(product=490.5)
        self.assertIn("rs_int=490.5", line_of(text, "X2"))

    def test_fingers_merged(self):
        text, _ = rewritten()
        merged = line_of(text, "X0")
        self.assertIn("w=8", merged)
        self.assertIn("nf=2", merged)
        self.assertNotIn("X1 ", text)

    def test_garbled_area_fails(self):
        with self.assertRaises(netlist.NetlistError):
            rewritten(EXTRACTED.replace("area=100", "area=1OO"))

    def test_missing_perimeter_fails(self):
        with self.assertRaises(netlist.NetlistError):
            rewritten(EXTRACTED.replace("perim=40 ", ""))

    def test_broken_setting_fails(self):
        with self.assertRaises(netlist.NetlistError):
            rewritten(EXTRACTED.replace("perim=20 area=25", "perim=20 area 25"))

    def test_diode_out_of_place_fails(self):
        with self.assertRaises(netlist.NetlistError):
            rewritten(EXTRACTED.replace("X3 a2 a3 sky130", "X3 a2 sky130"))

    def test_no_diode_fails(self):
        text = "\n".join(line for line in EXTRACTED.splitlines() if "diode" not in line)
        with self.assertRaises(netlist.NetlistError):
            rewritten(text)


if __name__ == "__main__":
    unittest.main()
