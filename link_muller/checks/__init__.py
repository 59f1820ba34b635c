"""Checks: the kit's DRC and LVS, XOR against the kit, abutment, damaged copies."""
import os
import shutil
import subprocess
import sys

from ..errors import LinkMullerError


def need_tool(name):
    if shutil.which(name) is None:
        raise LinkMullerError(f"{name} not found on PATH (the kit's DRC/LVS scripts run it)")


def run_kit_script(args, run_dir, log_name):
    """Run one of the kit's Python scripts with our interpreter (it has klayout.db);
    keep its output in run_dir/log_name."""
    need_tool("klayout")
    os.makedirs(run_dir, exist_ok=True)
    log = os.path.join(run_dir, log_name)
    with open(log, "w") as f:
        proc = subprocess.run([sys.executable] + args, stdout=f, stderr=subprocess.STDOUT)
    return proc.returncode, log
