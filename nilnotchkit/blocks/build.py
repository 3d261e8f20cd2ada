"""Block netlists and generated benches"""

from pathlib import Path

from nilnotchkit.blocks import benches, bias, notch, ota, otabench, thdbench


def netlists(root):
    """Write build/netlists/ota.spice, bias.spice and notch.spice from the design point."""
    return [ota.write(root), bias.write(root), notch.write(root, benches.drawn(root).counts)]


def decks(root, folder=None):
    """Write the generated benches into benches/, or into folder to compare them."""
    root = Path(root)
    folder = Path(folder) if folder else root / "benches"
    written = [otabench.write(root, folder / "ota.sp"), benches.write(root, folder / "loops.sp"),
               benches.write_cmnet(root, folder / "cmnet.sp")]
    return written + thdbench.write(root, folder)
