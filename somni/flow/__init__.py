"""SOMNI sign-off flow: DRC (KLayout + Magic), LVS (Magic + netgen), PEX (Magic)."""
