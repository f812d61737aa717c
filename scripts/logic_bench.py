#!/usr/bin/env python3
"""Code decoder logic bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "code_decoder_tb.sv", ROOT / "rtl" / "code_decoder.sv"]

# One check with floating inputs, the reset check and one for each of the 64 codes.
EXPECTED_CHECKS = 66


class BenchError(Exception):
    pass


def parse_icarus(text, expected_checks=EXPECTED_CHECKS):
    """Failures counted by the bench, checked against its FAIL lines and its number of checks."""
    summaries = re.findall(r"^SUMMARY checks (\S+) failures (\S+)\s*$", text, re.MULTILINE)
    if len(summaries) != 1:
        raise BenchError(f"{len(summaries)} summary lines in the bench output, expected one")
    try:
        checks, failures = (int(value) for value in summaries[0])
    except ValueError:
        raise BenchError(f"unparsed summary: {summaries[0]}") from None
    if checks != expected_checks:
        raise BenchError(f"the bench made {checks} checks, expected {expected_checks}")
    reported = len(re.findall(r"^FAIL ", text, re.MULTILINE))
    if reported != failures:
        raise BenchError(f"the summary counts {failures} failures and {reported} FAIL lines were printed")
    return failures


def run(work, sources=SOURCES):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "code_decoder_tb.vvp"
    if image.exists():
        image.unlink()

    print("compiling the bench")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog exited with {compiled.returncode}")

    print("running the bench")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (work / "code_decoder_tb.log").write_text(ran.stdout + ran.stderr)
    sys.stdout.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}")
    return parse_icarus(ran.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / "logic" / "bench"))
    try:
        failures = run(work)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
