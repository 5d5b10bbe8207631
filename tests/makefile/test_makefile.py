import os
import pathlib
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]


# Run from make check, the outer make's flags would make the inner one print its folder.
def dry_run(pdk_root):
    left_out = ("PDK_ROOT", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")
    environment = {name: value for name, value in os.environ.items() if name not in left_out}
    if pdk_root is not None:
        environment["PDK_ROOT"] = pdk_root
    return subprocess.run(["make", "-n", "all"], cwd=ROOT, env=environment, capture_output=True, text=True)


class KitFolder(unittest.TestCase):
    def test_unset(self):
        result = dry_run(None)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("PDK_ROOT must name the folder that holds sky130A", result.stderr)

    def test_folder_without_the_kit(self):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "nokit").mkdir()
            result = dry_run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("%s/sky130A/libs.tech does not exist" % folder, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_folder_without_the_second_kit(self):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "sky130A/libs.tech").mkdir(parents=True)
            (pathlib.Path(folder) / "nokit/libs.tech").mkdir(parents=True)
            result = dry_run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("%s/ihp-sg13g2/libs.tech does not exist" % folder, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_kit_present(self):
        if "PDK_ROOT" not in os.environ:
            self.fail("PDK_ROOT is not set, so the machine's kit cannot be found")
        result = dry_run(os.environ["PDK_ROOT"])
        self.assertEqual(result.returncode, 0, result.stderr)


if __name__ == "__main__":
    unittest.main()
