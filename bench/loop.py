#!/usr/bin/env python3
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

MODES = ("model", "loop")

if __name__ == "__main__":
    common.main({mode: (lambda mode=mode: importlib.import_module(f"{mode}_bench").run()) for mode in MODES})
