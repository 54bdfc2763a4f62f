"""Icarus runs of the frisar logic for the tests."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL_DIR = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches" / "logic"
RUN_TIMEOUT = 300


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def rtl_sources(rtl_dir=RTL_DIR):
    sources = sorted(Path(rtl_dir).glob("*.sv"))
    if not sources:
        pytest.fail(f"no RTL in {rtl_dir}")
    return sources


def run_icarus(workdir, top, sources, parameters=None):
    """Compile and run one testbench, return its standard output."""
    workdir = Path(workdir)
    image = workdir / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(image), "-s", top]
    for name, value in (parameters or {}).items():
        command.append(f"-P{top}.{name}={value}")
    command += [str(source) for source in sources]
    compiled = subprocess.run(command, cwd=workdir, capture_output=True,
                              text=True, timeout=RUN_TIMEOUT)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], cwd=workdir,
                         capture_output=True, text=True, timeout=RUN_TIMEOUT)
    if ran.returncode != 0:
        pytest.fail(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def figure(output, name):
    """Value of the single line 'name = number'; fails if absent or repeated."""
    values = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", output, re.M)
    if len(values) != 1:
        pytest.fail(f"expected one '{name} = N' line, found {len(values)}:\n{output}")
    return int(values[0])


def counts(output, label):
    """(passed, failed) from the line 'label: N passed, M failed'."""
    found = re.findall(rf"^{re.escape(label)}: (\d+) passed, (\d+) failed\s*$",
                       output, re.M)
    if len(found) != 1:
        pytest.fail(f"expected one '{label}' count line:\n{output}")
    return int(found[0][0]), int(found[0][1])


def patched_rtl(workdir, patch_file):
    """Copy of the RTL in workdir/rtl with a test patch applied."""
    workdir = Path(workdir)
    shutil.copytree(RTL_DIR, workdir / "rtl")
    applied = subprocess.run([tool("patch"), "-p1", "-d", str(workdir), "-i",
                              str(patch_file)], capture_output=True, text=True,
                             timeout=60)
    if applied.returncode != 0:
        pytest.fail(f"patch failed:\n{applied.stdout}{applied.stderr}")
    return workdir / "rtl"


def conversion_codes(workdir, seed, conversions, sources=None):
    """Dither code of each conversion, from the RTL."""
    output = run_icarus(workdir, "tb_frisar_codes",
                        (sources or rtl_sources()) + [BENCHES / "tb_frisar_codes.sv"],
                        {"SEED": seed, "CONVERSIONS": conversions})
    pairs = re.findall(r"^code (\d+) (\d+)\s*$", output, re.M)
    if f"done {conversions}" not in output or len(pairs) != conversions:
        pytest.fail(f"code dump incomplete:\n{output[-2000:]}")
    indices = [int(index) for index, _ in pairs]
    if indices != list(range(conversions)):
        pytest.fail("code dump out of order")
    return [int(code) for _, code in pairs]
