import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("counter.sv", "tracker.sv", "wake.sv", "suctrak_logic.sv")]


def simulate(bench, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not installed")
    image = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, RTL), str(ROOT / "tests" / "rtl" / bench)],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=120).stdout


@pytest.mark.parametrize("bench, name", [("tb_counter.sv", "counter"), ("tb_tracker.sv", "tracker")])
def test_logic_bench_passes(bench, name, tmp_path):
    text = simulate(bench, tmp_path)
    found = re.search(rf"(?m)^{name} failures = (\d+)$", text)
    assert found, f"the {name} bench printed no result:\n{text}"
    assert found[1] == "0", text
