"""The ctle_eye measurement's self-test, kept under its old name for tests/test_block_benches.py.

The measurement itself lives in one place, benches/ctle_eye.py (eye_profile, eye_figures), and its
known-answer tests in tests/test_ctle_eye.py; --selftest runs those tests.

    python3 benches/blocks/ctle_eye_dev.py --selftest
"""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--selftest", action="store_true", required=True)
    ap.parse_args()
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "tests/test_ctle_eye.py"], cwd=ROOT)
    if done.returncode != 0:
        sys.exit(done.returncode)
    print("ctle_eye_dev selftest passed")


if __name__ == "__main__":
    main()
