# ==========================================================================
# blocks.py -- block of each device in the extracted core
# ==========================================================================
from __future__ import annotations

import re

PREFIXES = {"xdvcc_": "dvcc", "xbias_": "bias", "xta_": "ta"}
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim")


class NetlistError(ValueError):
    pass


def core_blocks(text: str, subckt: str = "core") -> dict[str, str]:
    """Block (dvcc, bias, ta, r or other) of every device of an extracted subcircuit, by its nets.

    Extraction names devices X0, X1 ... and keeps the schematic's net names, prefixed by the
    child instance (xdvcc_a).  A device takes the block of its prefixed nets.  Devices joined by
    unnamed nets (the units of a resistor in series) are one group and share a block.  A group
    with no prefixed net is the filter resistor if it reaches x or vcm through rppd, the bias if
    it touches vbn, vbp, rdy or rdyb, and other (dummies, pd switches on the ports) otherwise.
    """
    body = re.search(rf"(?ms)^\.subckt {re.escape(subckt)}\b.*?$(.*?)^\.ends", text)
    if not body:
        raise NetlistError(f"no .subckt {subckt} in the netlist")

    devices: dict[str, tuple[str, list[str]]] = {}
    for line in body[1].splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        model = next((w for w in words[1:] if w in MODELS), None)
        if model is None:
            raise NetlistError(f"no known model on the line: {line.strip()}")
        devices[words[0].lower()] = (model, words[1:words.index(model)])
    if not devices:
        raise NetlistError(f".subckt {subckt} holds no device")

    # groups joined by unnamed nets
    parent = {name: name for name in devices}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    first_on: dict[str, str] = {}
    for name, (_, nets) in devices.items():
        for net in nets:
            if net.startswith("net_"):
                parent[root(name)] = root(first_on.setdefault(net, name))

    votes: dict[str, dict[str, int]] = {}
    for name, (model, nets) in devices.items():
        tally = votes.setdefault(root(name), {})
        for net in nets:
            block = next((b for p, b in PREFIXES.items() if net.startswith(p)), None)
            if block is None and model == "rppd" and net in ("x", "vcm"):
                block = "r"
            if block is None and net in ("vbn", "vbp", "rdy", "rdyb"):
                block = "bias-port"
            if block:
                tally[block] = tally.get(block, 0) + 1

    blocks = {}
    for name in devices:
        tally = votes[root(name)]
        named = {b: n for b, n in tally.items() if b != "bias-port"}
        if named:
            blocks[name] = max(sorted(named), key=named.get)
        else:
            blocks[name] = "bias" if tally else "other"
    return blocks
