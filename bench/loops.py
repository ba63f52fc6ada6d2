# ==============================================================================
# loops.py -- phase margin of every feedback loop
# ==============================================================================
"""The loops bench: double injection at one break point of each loop, at gain codes 0, 8 and 15."""

import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from measure import MeasureError, data, loop
from . import ngspice

BENCH = Path(__file__).resolve().parent
STOP_HZ = "1g"


@dataclass(frozen=True)
class Readers:
    """The MOS devices of the part that read the broken net at their gate, with a drain or source on channel.

    part is the instance of that part in the break's subcircuit, and channel names nets inside it. Where
    the part is a subcircuit of the netlist (the schematic), the break is made inside it. Where it is not
    (an extracted, flat layout), its nets are PART_NET in the break's subcircuit and the break is made there.
    count is the number of such devices, the same in both.
    """
    part: str
    channel: tuple
    count: int


@dataclass
class Break:
    """One break point: the probe in subckt on net moves the forward instances, or Readers, to the probe's far side.

    A differential loop is broken in both halves and driven in antiphase (sign -1 on the second). The
    sweep starts at start, above the sub-hertz poles of the servo and pseudo-resistors for every loop
    but the slow servo itself, so the low-frequency phase that shows a reversed probe is the loop's own.
    """
    name: str
    figure: str
    subckt: str
    points: list
    signs: list = field(default_factory=lambda: [1])
    settings: dict = field(default_factory=dict)
    below_one: bool = False
    start: str = "1"


def breaks():
    """Every loop of the channel, at the codes and modes where its margin can be worst."""
    loops = []

    # Input amplifier: differential loop at the OTA outputs, normal and settle mode
    for settle in (0, 1):
        loops.append(Break(f"ccia_settle{settle}", "pm_ccia_deg", "ccia",
                           [("outp", ["xnet"]), ("outn", ["xnet"])], [1, -1], {"settle_level": settle}))

    # OTA common mode: the CMFB's sense pins
    loops.append(Break("ota_cmfb", "pm_cmfb_deg", "ota_fc", [("outp", ["xcore:8"]), ("outn", ["xcore:9"])], [1, 1]))

    # Gain stage: CMFB at its vcm line and the servo at its lpp and lpn lines, at codes 0, 8 and 15.
    # The breaks sit at the gates that read each line: the four vcm copies on the PMOS sources, and the
    # aux pair's gate on each hold node. The PMOS sources' gm grows with I0, so the loop gains do too.
    # At code 0 the slow servo's DC loop gain is the stage gain, below one, so it may have no crossing.
    vcm = Readers("xcore", ("sp", "sn"), 4)
    for code in (0, 8, 15):
        loops.append(Break(f"stage_cmfb_c{code:02d}", "pm_cmfb_deg", "gain_stage", [("vcm", vcm)],
                           settings={"gain_code": code}))
        for settle in (0, 1):
            loops.append(Break(f"servo_settle{settle}_c{code:02d}", "pm_servo_deg", "gain_stage",
                               [("lpp", Readers("xcore", ("gn",), 1)), ("lpn", Readers("xcore", ("gp",), 1))],
                               [1, -1], {"gain_code": code, "settle_level": settle}, below_one=code == 0,
                               start="0.1m" if settle == 0 else "1"))
    return loops


def resolve(text, item):
    """item with every Readers point turned into the device pins that it names in this netlist."""
    points, subckts = [], set()
    for net, forward in item.points:
        subckt = item.subckt
        if isinstance(forward, Readers):
            body = ngspice.subckt_body(text, subckt)[0]
            line = re.search(rf"(?im)^{re.escape(forward.part)}\s+(.*)$", body)
            words = [word for word in line[1].split("$")[0].split() if "=" not in word] if line else []
            inner = words[-1] if words else None
            if inner and re.search(rf"(?im)^\.subckt\s+{re.escape(inner)}\s", text):
                positions = [index for index, node in enumerate(words[:-1]) if node.lower() == net.lower()]
                if len(positions) != 1:
                    raise ngspice.SimulationError(f"{forward.part} in {subckt} has {len(positions)} pins on {net}")
                subckt, net = inner, ngspice.ports(text, inner)[positions[0]]
                channel = forward.channel
            else:
                channel = tuple(f"{forward.part}_{name}" for name in forward.channel)
            forward = ngspice.readers(text, subckt, net, channel, forward.count)
        points.append((net, forward))
        subckts.add(subckt)
    if len(subckts) != 1:
        raise ngspice.SimulationError(f"{item.name}: the break points fall in {', '.join(sorted(subckts))}")
    return replace(item, subckt=subckts.pop(), points=points)


def probe_tags(loops):
    """One probe for each distinct break point, shared by the loops that use it, as {(subckt, net, forward): tag}."""
    tags = {}
    for item in loops:
        for net, forward in item.points:
            tags.setdefault((item.subckt, net, tuple(forward)), f"p{len(tags)}")
    return tags


def probed(text, tags):
    for (subckt, net, forward), tag in tags.items():
        text = ngspice.insert_probe(text, subckt, net, list(forward), tag)
    params = " ".join(f"probe_v_{tag}=0 probe_i_{tag}=0" for tag in tags.values())
    return text + "\n.param " + params + "\n"


CHAINS = {
    "linexa":     [(None, "xdut", "linexa")],
    "ccia":       [(None, "xdut", "linexa"), ("linexa", "xccia", "ccia")],
    "ota_fc":     [(None, "xdut", "linexa"), ("linexa", "xccia", "ccia"), ("ccia", "xota", "ota_fc")],
    "gain_stage": [(None, "xdut", "linexa"), ("linexa", "xgain", "gain_stage")],
    "gain_stage_core": [(None, "xdut", "linexa"), ("linexa", "xgain", "gain_stage"),
                        ("gain_stage", "xcore", "gain_stage_core")],
}


def path_of(text, item, tag, part):
    """The ngspice names of the probe's return node, forward node, voltage source and current source."""
    chain = CHAINS[item.subckt]
    scope = ".".join(step[1] for step in chain)
    net, _ = item.points[part]
    return (ngspice.node_name(text, chain, net), f"{scope}.{net}_{tag}", f"v.{scope}.vprobe_{tag}",
            f"i.{scope}.iprobe_{tag}")


DEFAULTS = {"gain_code": 8, "settle_level": 0}


def batches(loops):
    """The loops grouped by their parameter settings, in first-seen order with the defaults last.

    A parameter change needs a reset, which parses the whole netlist again, while a probe's AC
    amplitude is altered in place. The bench's closing operating point runs at the defaults, so it
    follows the last batch with no reset of its own.
    """
    groups = {}
    for item in loops:
        settings = tuple(sorted({**DEFAULTS, **item.settings}.items()))
        groups.setdefault(settings, []).append(item)
    defaults = tuple(sorted(DEFAULTS.items()))
    return sorted(groups.items(), key=lambda group: group[0] == defaults)


def control(text, loops, tags):
    lines = [".control", "set noaskquit"]
    for settings, items in batches(loops):
        lines += [f"alterparam {name} = {value}" for name, value in settings]
        lines.append("reset")
        for item in items:
            parts = [tags[(item.subckt, net, tuple(forward))] for net, forward in item.points]
            returns, forwards, vsources, isources = zip(*(path_of(text, item, tag, part)
                                                          for part, tag in enumerate(parts)))
            combine = lambda names, wrap: " + ".join(f"({sign})*{wrap(name)}" for sign, name in zip(item.signs, names))
            for mode, sources in (("v", vsources), ("i", isources)):
                lines += [f"alter @{source}[acmag] = {sign}" for source, sign in zip(sources, item.signs)]
                lines.append(f"ac dec 20 {item.start} {STOP_HZ}")
                if mode == "v":
                    lines += [f"let v_return = {combine(returns, lambda n: f'v({n})')}",
                              f"let v_forward = {combine(forwards, lambda n: f'v({n})')}",
                              f"wrdata {item.name}_v.txt v_return v_forward"]
                else:
                    lines += [f"let i_forward = {combine(vsources, lambda n: f'(-i({n}))')}",
                              f"wrdata {item.name}_i.txt i_forward"]
                lines += [f"alter @{source}[acmag] = 0" for source in sources]
                lines.append("destroy all")
    if not loops or settings != tuple(sorted(DEFAULTS.items())):
        lines += [f"alterparam {name} = {value}" for name, value in DEFAULTS.items()] + ["reset"]
    lines += ["op", *ngspice.OTA_DC_LINES, ".endc", ".end"]
    return "\n".join(lines)


def deck(header_path, netlist, loops):
    text = ngspice.circuit(netlist)
    loops = [resolve(text, item) for item in loops]
    tags = probe_tags(loops)
    circuit = "\n".join([probed(text, tags), (BENCH / "fixture.spice").read_text(), (BENCH / "levels.spice").read_text()])
    return "\n".join([
        "LINEXA loops: double injection at every break point",
        f".include {header_path}", circuit,
        "vsupply supply 0 {vdd}", "vcm cm 0 0.9", "vsp sp cm 0", "vsn sn cm 0",
        control(circuit, loops, tags)])


def margin(folder, item):
    frequencies, ret_re, ret_im, _, fwd_re, fwd_im = data.columns(Path(folder) / f"{item.name}_v.txt", 6)
    current_frequencies, cur_re, cur_im = data.columns(Path(folder) / f"{item.name}_i.txt", 3)
    if current_frequencies != frequencies:
        raise MeasureError(f"{item.name}: the two runs are not at the same frequencies")
    gain = loop.double_injection([complex(a, b) for a, b in zip(ret_re, ret_im)],
                                 [complex(a, b) for a, b in zip(fwd_re, fwd_im)],
                                 [complex(a, b) for a, b in zip(cur_re, cur_im)],
                                 i_injected=len(item.signs))
    return loop.phase_margin(frequencies, gain, item.below_one)


def main():
    loops = breaks()
    try:
        header_path, netlist, folder = ngspice.environment()
        log = ngspice.run(folder, "loops", deck(header_path, netlist, loops))
        margins = {}
        for item in loops:
            try:
                margins[item.name] = margin(folder, item)
            except MeasureError as error:
                raise MeasureError(f"{item.name}: {error}") from None
    except (ngspice.SimulationError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in margins.items():
        print(f"pm_{name} = {value:.4g}")
    for figure in sorted({item.figure for item in loops}):
        print(f"{figure} = {loop.worst(margins[item.name] for item in loops if item.figure == figure):.4g}")
    print(f"ota_dc_mv = {ngspice.values(log)['ota_dc_mv']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
