import subprocess
import sys
from pathlib import Path

TOOL = Path(__file__).resolve().parents[1] / "tools" / "results_table.py"

CONFIG = """
[[bench]]
name = "pa"
deck = "pa.sp"

[[spec]]
name = "pout"
figure = "pa.pout_dbm"
min = 16
unit = "dBm"

[[spec]]
name = "pdc"
figure = "pa.pdc_mw"
max = 200
unit = "mW"

[[spec]]
name = "cal"
figure = "model.cal_err_db"
max = 0.5
unit = "dB"
"""


def table(tmp_path, values):
    (tmp_path / "c.toml").write_text(CONFIG)
    (tmp_path / "pending").write_text("korbal:spec:pout  slow corners\nkorbal:spec:cal  not written\n")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    out = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "values.csv"), "--config",
                          str(tmp_path / "c.toml"), "--pending", str(tmp_path / "pending"), "--run", "R"],
                         capture_output=True, text=True, check=True).stdout
    return {line.split("|")[1].strip(): line for line in out.splitlines()[2:]}


def test_worst_in_either_order_and_no_value_versus_not_built(tmp_path):
    for order in (["210", "277"], ["277", "210"]):
        rows = table(tmp_path, "".join(f"pdc,c{i},{v},mW,schematic\n" for i, v in enumerate(order)))
        assert "| 277 mW |" in rows["pdc"] and "| missed |" in rows["pdc"]
    assert "pending, no value at one or more corners" in rows["pout"]
    assert "pending, not built" in rows["cal"]


def test_missing_values_file_fails(tmp_path):
    (tmp_path / "c.toml").write_text(CONFIG)
    result = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none.csv"), "--config",
                             str(tmp_path / "c.toml"), "--run", "R"], capture_output=True, text=True)
    assert result.returncode != 0
