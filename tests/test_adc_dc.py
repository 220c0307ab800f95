import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "orgel_pore.toml"
CONTROLLER = ROOT / "build" / "rtl" / "orgel_ctrl_adc.vvp"


def test_missing_reading_prints_no_figure(tmp_path):
    # The transient ends at 170 us, after the second reading (152.5 us) and before the third (202.5 us).
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    assert CONTROLLER.is_file(), f"{CONTROLLER} is missing: build it with make rtl"
    result = subprocess.run([signoff, "sim", str(CONFIG), "adc_dc", "--corner", "typical", "--samples", "0",
                             "--at", "tend=170u", "--out", str(tmp_path)],
                            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    # one run for the adc_linearity rows, one more for the row at 1.32 V
    logs = list(tmp_path.glob("spec/adc_dc/*/run.log"))
    assert logs, result.stdout + result.stderr
    for path in logs:
        log = path.read_text()
        assert "adc_dc: reading 2 is missing" in log, path
        assert "reading 0 is missing" not in log and "reading 1 is missing" not in log, path
        assert "adc_dc: no code_error_lsb" in log, path
        assert "code_error_lsb =" not in log, path
    assert "code_error_lsb=" not in result.stdout
