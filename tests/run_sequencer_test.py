#!/usr/bin/env python3
"""Sequencer test runner"""

import re
import subprocess
import sys


def main(image):
    # Run the Icarus image and echo its progress
    print(f"running {image}", flush=True)
    done = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=600)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)

    # Judge the closing line only
    closing = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    if done.returncode != 0 or not closing:
        print("sequencer test did not finish with its closing line")
        return 1
    passed, failed = map(int, closing[-1])
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
