"""Writes small ngspice binary raw files for the tests, in the layout that `ngspice -b -r` gives (its
header as ngspice 45 writes it, then little-endian doubles, time first in each point)."""
import struct


def raw_bytes(names, rows, points=None, flags="real"):
    """names: the vectors after time; rows: each point's values, time first. points overrides the
    header's count (a file still being written)."""
    head = ["Title: * test", "Date: Wed Dec 23 02:59:33  2026", "Plotname: Transient Analysis",
            f"Flags: {flags}", f"No. Variables: {len(names) + 1}",
            f"No. Points: {len(rows) if points is None else points}   ", "Variables:", "\t0\ttime\ttime"]
    head += [f"\t{k + 1}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}" for k, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    return ("\n".join(head) + "\nBinary:\n").encode() + body
