#!/usr/bin/env python3
"""Phase noise by source from a model bench run, as a PNG for the docs."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from gyrel import noise  # noqa: E402


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_noise.py RUN/phase_noise.json OUT.png TITLE")
    source, target, title = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    data = json.loads(source.read_text())
    offsets = np.array(data["offset_hz"])
    contributions = {name: (offsets, np.array(psd)) for name, psd in data["s_phi_rad2_hz"].items()}
    if not contributions:
        raise SystemExit(f"{source}: no sources")
    target.parent.mkdir(parents=True, exist_ok=True)
    noise.plot_phase_noise(target, contributions, title=title)


if __name__ == "__main__":
    main()
