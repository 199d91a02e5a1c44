# Stand-in for the kit's run_lvs.py
import os
import sys
import time
from pathlib import Path

options = dict(arg[2:].split("=", 1) for arg in sys.argv[1:] if arg.startswith("--") and "=" in arg)
run_dir = Path(options["run_dir"])
stem = Path(options["layout"]).name.split(".")[0]
mode = os.environ.get("FAKE_LVS", "silent")
print(f"fake run_lvs: {mode}", flush=True)

# act out one outcome
if mode == "crash":
    sys.exit(3)
if mode == "hang":
    time.sleep(60)
if mode == "silent":
    sys.exit(0)
verdicts = {
    "match": "INFO : Congratulations! Netlists match.\n",
    "mismatch": "ERROR : Netlists don't match\n",
    "both": "INFO : Congratulations! Netlists match.\nERROR : Netlists don't match\n",
    "none": "LVS Total Run time 0.1 seconds\n",
}
(run_dir / f"{stem}.log").write_text(verdicts[mode])
(run_dir / f"{stem}.lvsdb").write_text("not an LVS database\n")
(run_dir / f"{stem}_extracted.cir").write_text(".subckt vtest\n.ends\n")
