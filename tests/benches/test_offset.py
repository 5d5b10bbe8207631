import pathlib
import tempfile
import unittest

import cells
import plain_run


class OffsetBench(unittest.TestCase):
    KIT = "sky130"

    def cell(self, offset_v):
        return cells.behavioural(offset_v=offset_v)

    def figures(self, offset_v):
        with tempfile.TemporaryDirectory() as folder:
            return cells.run_bench("offset.spice", self.cell(offset_v), folder, kit=self.KIT)

    def test_offset_is_out_minus_vcm(self):
        vcm = cells.KITS[self.KIT]["vcm"]
        for offset in (0.0013, -0.0021):
            expected = 1000 * (offset * 1e4 / (1 + 1e4) - vcm / (1 + 1e4))
            self.assertAlmostEqual(self.figures(offset)["vos_mv"], expected, delta=1e-3)

    def test_just_inside_limit(self):
        for offset in (0.099, -0.0989):
            self.assertIn("vos_mv", self.figures(offset))

    def test_just_outside_limit(self):
        for offset in (0.1011, -0.101):
            self.assertEqual(self.figures(offset), {})


class Sg13g2OffsetBench(OffsetBench):
    KIT = cells.SG13G2

    def cell(self, offset_v):
        return cells.with_sink(offset_v=offset_v)

    # XM7's current against the same device and sources alone, for two gate voltages.
    def test_sink_current_against_a_lone_run(self):
        for gate_v in (0.35, 0.45):
            cell_text = cells.with_sink(gate_v=gate_v)
            lines = [line for line in cell_text.splitlines() if line.split()[:1] in (["vsg"], ["vsd"], ["XM7"])]
            deck = "\n".join(["** lone XM7", "vss vss 0 0"] + lines + [
                ".control", "  op", "  let id_ua = 1e6*@n.xm7.nsg13_lv_nmos[ids]", "  echo \"id_ua = $&id_ua\"",
                ".endc", ".end"]) + "\n"
            with tempfile.TemporaryDirectory() as folder:
                bench = cells.run_bench("offset.spice", cell_text, folder, kit=self.KIT)
                entry = plain_run.corner("tt", cells.KITS[self.KIT]["limits"])
                held = plain_run.figures(plain_run.run(plain_run.compose(deck, entry), pathlib.Path(folder) / "lone",
                                                       self.KIT))
            self.assertGreater(held["id_ua"], 1)
            self.assertAlmostEqual(bench["xm7_id_ua"] / held["id_ua"], 1, delta=1e-6)

    def test_no_sink_current_without_vos(self):
        self.assertNotIn("xm7_id_ua", self.figures(0.101))


if __name__ == "__main__":
    unittest.main()
