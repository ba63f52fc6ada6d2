# ==============================================================================
# ngspice.py -- decks of the command benches
# ==============================================================================
"""Builds decks around the netlist under test and runs them in the run folder."""

import os
import re
import subprocess
from pathlib import Path

from measure import runlog

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["ip/ccia.spice", "ip/linexa.spice"]
FAILURE = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*singular matrix.*|"
                     r"could not find .*|.*unknown subckt.*|.*no such vector.*)$")


class SimulationError(Exception):
    """ngspice failed, or its results are unusable."""


OTA_DC_LINES = [
    "let ota_dc_mv = 1000*abs((v(xdut.xccia.gp) + v(xdut.xccia.gn))/2 - (v(xdut.ap) + v(xdut.an))/2)",
    "echo \"ota_dc_mv = $&ota_dc_mv\""]


def environment():
    """The header, netlist and run folder that signoff gives a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; run this bench through signoff")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def circuit(netlist):
    """The cells under test followed by the levels above them, as one text with continuation lines joined."""
    text = "\n".join([Path(netlist).read_text()] + [(ROOT / level).read_text() for level in LEVELS])
    return re.sub(r"\n[ \t]*\+", " ", text)


def subckt_body(text, subckt):
    """The match of subckt's whole definition, from .subckt to .ends."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends\b", text)
    if not body:
        raise SimulationError(f"no subcircuit {subckt} in the netlist")
    return body


def insert_probe(text, subckt, net, forward, tag):
    """Break net inside subckt: the instances in forward move to net_<tag>, and a probe joins the two sides.

    An entry of forward is an instance name, which moves every pin of it on net, or NAME:N, which
    moves only its N-th node (counted from 1). The probe is a voltage source from the return side to
    the forward side with AC amplitude {probe_v_<tag>}, and a current source into the return side
    with AC amplitude {probe_i_<tag>}.
    """
    body = subckt_body(text, subckt)
    wanted = {}
    for entry in forward:
        name, _, position = entry.partition(":")
        wanted[name.lower()] = int(position) if position else None
    lines, moved = body[0].split("\n"), []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() not in wanted:
            continue
        nodes = [position for position, word in enumerate(words[1:], 1) if "=" not in word]
        nodes = nodes[:-1] if words[0][0] in "xX" else nodes
        only = wanted[words[0].lower()]
        hits = [position for position in nodes if words[position] == net and only in (None, position)]
        if not hits:
            raise SimulationError(f"{words[0]} in {subckt} is not on {net}" + (f" at node {only}" if only else ""))
        for position in hits:
            words[position] = f"{net}_{tag}"
        lines[index], moved = " ".join(words), moved + [words[0]]
    if len(moved) != len(forward):
        raise SimulationError(f"{subckt} lacks some of {', '.join(forward)}")
    probe = [f"vprobe_{tag} {net}_{tag} {net} dc 0 ac {{probe_v_{tag}}}", f"iprobe_{tag} 0 {net} dc 0 ac {{probe_i_{tag}}}"]
    lines[-1:-1] = probe
    return text[:body.start()] + "\n".join(lines) + text[body.end():]


MOS = re.compile(r"(?i)fet|mos")


def readers(text, subckt, gate, channel, count):
    """The MOS devices in subckt with their gate on gate and a drain or source on a net of channel.

    They are chosen by their terminals alone, since an extracted netlist renumbers its devices and
    may list a drain as the source. A device line is an instance with four nodes, drain, gate, source
    and body, before a model named as a MOS. Returns NAME:2 entries for insert_probe, and fails unless
    exactly count devices are found.
    """
    body = subckt_body(text, subckt)[0]
    gate, channel, found = gate.lower(), {net.lower() for net in channel}, []
    for line in body.split("\n")[1:-1]:
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "xXmM":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5 or not MOS.search(nodes[4]):
            continue
        drain, gate_net, source = (node.lower() for node in nodes[:3])
        if gate_net == gate and (drain in channel or source in channel):
            found.append(f"{words[0]}:2")
    if len(found) != count:
        raise SimulationError(f"{subckt} has {len(found)} devices with their gate on {gate} and a channel on "
                              f"{' or '.join(sorted(channel))}, not {count}")
    return found


def ports(text, subckt):
    """The port names of subckt, in order."""
    header = re.search(rf"(?im)^\.subckt\s+{re.escape(subckt)}\s+(.*)$", text)
    if not header:
        raise SimulationError(f"no subcircuit {subckt} in the netlist")
    return [word for word in header[1].split() if "=" not in word]


def instance_nodes(text, parent, instance):
    """The nodes of one instance line, inside parent's body, or at the top level when parent is None."""
    body = text if parent is None else subckt_body(text, parent)[0]
    line = re.search(rf"(?im)^{re.escape(instance)}\s+(.*)$", body)
    if not line:
        raise SimulationError(f"no instance {instance} in {parent or 'the deck'}")
    return [word for word in line[1].split() if "=" not in word][:-1]


def node_name(text, chain, net):
    """The name ngspice gives net of the innermost subcircuit of chain, a list of (parent, instance, subckt) from the top."""
    for depth in range(len(chain) - 1, -1, -1):
        parent, instance, subckt = chain[depth]
        names = ports(text, subckt)
        if net.lower() not in (name.lower() for name in names):
            return ".".join([step[1] for step in chain[:depth + 1]] + [net])
        position = [name.lower() for name in names].index(net.lower())
        net = instance_nodes(text, parent, instance)[position]
    return net


def run(folder, name, deck):
    """Write the deck as name.sp in folder, run ngspice there and return its log."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    failures = FAILURE.findall(log) + runlog.fallbacks(log)
    if done.returncode or failures:
        raise SimulationError(f"ngspice failed on {path}: {(failures or ['exit code %d' % done.returncode])[0].strip()}")
    return log


def values(log):
    """The "name = number" lines of a log, last value of each name."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log):
        found[name.lower()] = float(number)
    return found


def needed(log, names, deck):
    """The values of a log, failing unless it printed every one of names."""
    found = values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the {deck} deck printed no {', '.join(missing)}")
    return found

