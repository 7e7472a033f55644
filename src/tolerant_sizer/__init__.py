"""tolerant-sizer: BISER error-correcting flip-flop cells for sky130_fd_sc_hd."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
