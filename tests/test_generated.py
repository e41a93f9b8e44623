import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class GeneratedNetlists(unittest.TestCase):
    def test_first_resonator_matches_its_script(self):
        with tempfile.TemporaryDirectory() as folder:
            written = os.path.join(folder, "porlune_resonator1.sp")
            subprocess.run([sys.executable, os.path.join(ROOT, "circuits", "porlune_resonator1.py"), written],
                           check=True)
            with open(written) as fresh, open(os.path.join(ROOT, "circuits", "porlune_resonator1.sp")) as committed:
                self.assertEqual(fresh.read(), committed.read())


if __name__ == "__main__":
    unittest.main()
