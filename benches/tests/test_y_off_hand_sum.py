import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import y_off_hand_sum  # noqa: E402

OUTPUT_STAGE = """XMP10 VO SLB VDDH VDDH sg13_hv_pmos w=2.45u l=450n m=1
XMP7 YP NH VO VDDH sg13_hv_pmos w=0.6u l=450n m=1
XMP8 Y NH YP VDDH sg13_hv_pmos w=0.6u l=450n m=1
XMN3 Y NH NF VSS sg13_hv_nmos w=1.5u l=450n m=1
XMNF NF SLEEP_N VSS VSS sg13_hv_nmos w=2.45u l=450n m=1
"""


class Devices(unittest.TestCase):
    def netlist(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "cell.spice"
        path.write_text(".SUBCKT LSSLP_X1 A SLEEP_N Y VDD VDDH VSS\n" + text + ".ENDS\n")
        return path

    def test_finds_every_output_device(self):
        found = y_off_hand_sum.devices(self.netlist(OUTPUT_STAGE))
        self.assertEqual(sorted(found), sorted(y_off_hand_sum.OUTPUT_DEVICES))
        self.assertEqual(found["MN3"][1:5], ["Y", "NH", "NF", "VSS"])

    def test_missing_footer_fails(self):
        text = "".join(line + "\n" for line in OUTPUT_STAGE.splitlines() if not line.startswith("XMNF"))
        with self.assertRaisesRegex(y_off_hand_sum.HandSumError, "no device MNF"):
            y_off_hand_sum.devices(self.netlist(text))

    def test_unknown_net_fails(self):
        # a discharge device on VO would take current the sum does not see
        text = OUTPUT_STAGE.replace("XMP10 VO SLB VDDH", "XMP10 VO SLB VV")
        with self.assertRaisesRegex(y_off_hand_sum.HandSumError, "MP10 has the net VV"):
            y_off_hand_sum.devices(self.netlist(text))


class Printed(unittest.TestCase):
    def test_reads_each_name_once(self):
        values = y_off_hand_sum.printed("i_d = -2.619e-11\ni_s = 1.5e-13\n", ["i_d", "i_s"], "log")
        self.assertEqual(values, {"i_d": -2.619e-11, "i_s": 1.5e-13})

    def test_missing_value_fails(self):
        with self.assertRaisesRegex(y_off_hand_sum.HandSumError, "no single number for i_b"):
            y_off_hand_sum.printed("i_d = -2.619e-11\n", ["i_d", "i_b"], "log")

    def test_doubled_value_fails(self):
        with self.assertRaises(y_off_hand_sum.HandSumError):
            y_off_hand_sum.printed("i_d = 1e-12\ni_d = 2e-12\n", ["i_d"], "log")

    def test_garbled_value_fails(self):
        with self.assertRaises(y_off_hand_sum.HandSumError):
            y_off_hand_sum.printed("i_d = 1.0e-1x2\n", ["i_d"], "log")


if __name__ == "__main__":
    unittest.main()
