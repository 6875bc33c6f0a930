"""SOMNI: near-threshold delta-sigma test-chip tile on SKY130 (project code)."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
BLOCKS = ROOT / "blocks"
