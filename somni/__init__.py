"""SOMNI: near-threshold delta-sigma test-chip tile on SKY130 (project code)."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("SOMNI_BUILD", ROOT / "build"))  # tests point this at a temporary folder
BLOCKS = ROOT / "blocks"
