#!/usr/bin/env python3
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

MODES = ("ring", "mux", "div", "startup", "noise", "spur", "steps", "pump")

if __name__ == "__main__":
    modes = {mode: (lambda mode=mode: importlib.import_module(f"{mode}_bench").run()) for mode in MODES}
    modes["pump_force"] = lambda: importlib.import_module("pump_bench").run_forced()
    modes["mux_full"] = lambda: importlib.import_module("mux_bench").run_full()
    modes["steps_sensitivity"] = lambda: importlib.import_module("steps_bench").run_sensitivity()
    modes["steps_free"] = lambda: importlib.import_module("steps_bench").run_free()
    modes["steps_edges"] = lambda: importlib.import_module("steps_bench").run_edges()
    modes["ring_convergence"] = lambda: importlib.import_module("ring_bench").run_convergence()
    common.main(modes)
