#!/usr/bin/env python3
# ============================================================================
# make_loops.py : writes begal_loops.inc, the top with its loops broken
# ============================================================================
"""Usage: python3 benches/make_loops.py [--check]   (from the project root)

Copies subcircuit begal of ip/begal.spice as begal_loops with four breaks,
each found by the instance's type and the port's name in that type's own
.subckt line, never by line or position, so other instances may come and go:

  offset_gm   ctl          offset loop, outside the integrator's capacitor
  offset_gm2  ctl          the same loop's second injection, on the same net
  offset_ota  out          the OTA with its integrating capacitor
  cm_servo    lsp lsn      the CM servo at its level-shifter senses
  agc_loop    err_p err_n  the AGC loop between the detector and its OTA

and copies subcircuit agc_loop as agc_loop_loops, which begal_loops uses in
its place, with its two followers broken at their feedback gates, found by
the device's name and checked against the net it should leave:

  xg1  gate on g    guard follower (g, vci's copy on the switches' wells)
  xv1  gate on vst  start-value follower (vst, the start switch's input)

Each broken gate gets a net of its own, and agc_loop_loops brings out the
follower's output and that net, after agc_loop's ports.

The broken pin gets a net of its own; both ends are ports.  begal_loops'
ports are begal's, then

  CTL  loop_gm_ctl  loop_ota_out  LSP  LSN  loop_servo_lsp  loop_servo_lsn
  ERRP  ERRN  loop_agc_errp  loop_agc_errn  VCI
  loop_guard  loop_guard_in  loop_start  loop_start_in

where CTL is the net of the OTA's output and the gm cell's ctl (one net),
LSP and LSN the nets at the servo's senses, ERRP and ERRN the detector's
outputs, VCI agc_loop's vci (the stages' VC, not broken), so that a
bench can hold its DC, loop_guard and loop_start the followers' outputs, and
loop_guard_in and loop_start_in their broken gates.  A probe goes from a
pin's own net (load) to the net it left (driver): the gm cell's loop_gm_ctl
to CTL, CTL to the OTA's loop_ota_out, loop_servo_lsp/n to LSP/LSN,
loop_agc_errp/n to ERRP/ERRN, loop_guard_in to loop_guard, loop_start_in to
loop_start.

--check: exit 1 if benches/begal_loops.inc is not what this would write.
"""
import os
import re
import sys

SOURCE = "ip/begal.spice"
TARGET = "benches/begal_loops.inc"
TOP = "begal"

# type: {port: own net}
BREAKS = {
    "offset_gm": {"ctl": "loop_gm_ctl"},
    "offset_gm2": {"ctl": "loop_gm_ctl"},
    "offset_ota": {"out": "loop_ota_out"},
    "cm_servo": {"lsp": "loop_servo_lsp", "lsn": "loop_servo_lsn"},
    "agc_loop": {"err_p": "loop_agc_errp", "err_n": "loop_agc_errn"},
}

# type: ports read, not broken, to check the breaks' nets
READ = {"detector": ("err_p", "err_n"), "agc_loop": ("vci",)}

# followers inside agc_loop: device, the gate's net (the follower's output),
# the gate's own net inside the copy, and the copy's outer nets for both
CELL = "agc_loop"
COPY = "agc_loop_loops"
GATE = 1                    # d g s b of the kit's sg13_hv_nmos
FOLLOWERS = {
    "xg1": ("g", "loop_g_in", "loop_guard", "loop_guard_in"),
    "xv1": ("vst", "loop_vst_in", "loop_start", "loop_start_in"),
}


class Fault(Exception):
    pass


def logical(text):
    """Lines of a netlist as (physical lines, joined code, comment)."""
    out = []
    for line in text.split("\n"):
        code, comment = line, ""
        cut = re.search(r"\s[$;]|^\s*\*", line)
        if cut:
            code, comment = line[:cut.start()], line[cut.start():]
        if code.lstrip().startswith("+") and out:
            lines, joined, before = out[-1]
            out[-1] = (lines + [line], joined + " " + code.lstrip()[1:], before + comment)
        else:
            out.append(([line], code, comment))
    return out


def subckts(path, seen=None):
    """{name: (port names, file)} of every .subckt in path and the files it includes."""
    seen = set() if seen is None else seen
    path = os.path.normpath(path)
    if path in seen:
        return {}
    seen.add(path)
    try:
        text = open(path).read()
    except OSError as error:
        raise Fault(f"{path}: cannot read: {error.strerror}")
    found = {}
    for _, code, _ in logical(text):
        words = code.split()
        if not words:
            continue
        if words[0].lower() == ".include":
            found.update(subckts(os.path.join(os.path.dirname(path), words[1].strip("'\"")), seen))
        elif words[0].lower() == ".subckt":
            found[words[1].lower()] = ([w.lower() for w in words[2:] if "=" not in w], path)
    return found


def instance(code):
    """name, ports, type of an x line (parameters after the type)."""
    words = code.split()
    plain = [i for i, w in enumerate(words) if "=" not in w]
    kind = plain[-1]
    return words[0], words[1:kind], words[kind].lower()


def subckt_span(body, name, path):
    """(first, end, ports) of subcircuit name in logical lines body: its .subckt
    line's index, its .ends line's index and its port names."""
    starts = [i for i, (_, code, _) in enumerate(body)
              if code.split()[:2] and code.split()[0].lower() == ".subckt" and code.split()[1].lower() == name]
    if len(starts) != 1:
        raise Fault(f"{path}: {len(starts)} subcircuits {name}, expected 1")
    start = starts[0]
    end = next((i for i, (_, code, _) in enumerate(body)
                if i > start and code.split()[:1] and code.split()[0].lower() == ".ends"), None)
    if end is None:
        raise Fault(f"{path}: subcircuit {name} has no .ends")
    ports = body[start][1].split()[2:]
    if any("=" in w for w in ports):
        raise Fault(f"{path}: subcircuit {name} takes parameters; not handled")
    return start, end, ports


def walk(body, start, end, nets, out):
    """The instance lines of body[start + 1:end], as (lines, code, comment, name,
    pins, type); every other line goes to out as it is, and every net seen into nets."""
    for lines, code, comment in body[start + 1:end]:
        words = code.split()
        if not words or words[0][0].lower() != "x":
            nets.update(w.lower() for w in words[1:])
            out += lines
            continue
        name, pins, kind = instance(code)
        nets.update(p.lower() for p in pins)
        yield lines, code, comment, name, pins, kind


def follower_copy(path):
    """agc_loop_loops: subcircuit agc_loop of path with its followers' gates broken."""
    body = logical(open(path).read())
    start, end, ports = subckt_span(body, CELL, path)
    nets, broken, out = set(p.lower() for p in ports), {}, []
    for lines, code, comment, name, pins, kind in walk(body, start, end, nets, out):
        if name.lower() not in FOLLOWERS:
            out += lines
            continue
        gate, own, _, _ = FOLLOWERS[name.lower()]
        if not kind.startswith("sg13_hv_nmos") or len(pins) != 4:
            raise Fault(f"{path}: {name} is {kind} with {len(pins)} pins, expected sg13_hv_nmos d g s b")
        if pins[GATE].lower() != gate:
            raise Fault(f"{path}: {name}'s gate is on {pins[GATE]}, expected {gate}")
        if name.lower() in broken:
            raise Fault(f"{path}: {name} appears twice in {CELL}")
        pins[GATE] = own
        broken[name.lower()] = True
        out.append(" ".join([name] + pins + code.split()[len(pins) + 1:]) + comment)
    missing = [name for name in FOLLOWERS if name not in broken]
    if missing:
        raise Fault(f"{path}: no {missing[0]} in {CELL}")
    taken = {own for _, own, _, _ in FOLLOWERS.values()} & nets
    if taken:
        raise Fault(f"{path}: nets {sorted(taken)} already used in {CELL}")
    extra = [net for gate, own, _, _ in FOLLOWERS.values() for net in (gate, own)]
    return [f".subckt {COPY} {' '.join(ports)}", f"+ {' '.join(extra)}"] + out + [f".ends {COPY}"]


def loops(source=SOURCE):
    found_subckts = subckts(source)
    ports_of = {name: ports for name, (ports, _) in found_subckts.items()}
    body = logical(open(source).read())
    start, end, top_ports = subckt_span(body, TOP, source)
    nets, found, out = set(p.lower() for p in top_ports), {kind: [] for kind in BREAKS}, []
    read = {kind: [] for kind in READ}
    outer = [net for _, _, guard, broken in FOLLOWERS.values() for net in (guard, broken)]
    for lines, code, comment, name, pins, kind in walk(body, start, end, nets, out):
        if kind in READ:
            if kind not in ports_of:
                raise Fault(f"{source}: {name}: no .subckt {kind} in its includes")
            names = ports_of[kind]
            if len(names) != len(pins):
                raise Fault(f"{source}: {name}: {len(pins)} pins, {kind} has {len(names)} ports")
            missing = [port for port in READ[kind] if port not in names]
            if missing:
                raise Fault(f"{source}: {kind} has no port {missing[0]}")
            read[kind].append({port: pins[names.index(port)] for port in READ[kind]})
        if kind not in BREAKS:
            out += lines
            continue
        if kind not in ports_of:
            raise Fault(f"{source}: {name}: no .subckt {kind} in its includes")
        names = ports_of[kind]
        if len(names) != len(pins):
            raise Fault(f"{source}: {name}: {len(pins)} pins, {kind} has {len(names)} ports")
        driver = {}
        for port, own in BREAKS[kind].items():
            if port not in names:
                raise Fault(f"{source}: {kind} has no port {port}")
            index = names.index(port)
            driver[port] = pins[index]
            pins[index] = own
        found[kind].append(driver)
        rest = code.split()[len(pins) + 1:]
        if kind == CELL:
            pins += outer
            rest[0] = COPY
        out.append(" ".join([name] + pins + rest) + comment)
    for kind, hits in found.items():
        if len(hits) != 1:
            raise Fault(f"{source}: {len(hits)} {kind} instances in {TOP}, expected 1")
    for kind, hits in read.items():
        if len(hits) != 1:
            raise Fault(f"{source}: {len(hits)} {kind} instances in {TOP}, expected 1")
    own = {net for ports in BREAKS.values() for net in ports.values()} | set(outer)
    taken = own & nets
    if taken:
        raise Fault(f"{source}: nets {sorted(taken)} already used in {TOP}")
    ctl = found["offset_gm"][0]["ctl"]
    if ctl.lower() != found["offset_gm2"][0]["ctl"].lower():
        raise Fault(f"{source}: the two gm cells' ctl differ ({ctl}, {found['offset_gm2'][0]['ctl']})")
    if ctl.lower() != found["offset_ota"][0]["out"].lower():
        raise Fault(f"{source}: the gm cell's ctl ({ctl}) is not the OTA's output "
                    f"({found['offset_ota'][0]['out']}); the bench's ports assume one net")
    lsp, lsn = found["cm_servo"][0]["lsp"], found["cm_servo"][0]["lsn"]
    if lsp.lower() == lsn.lower():
        raise Fault(f"{source}: the servo's senses share net {lsp}")
    errp, errn = found["agc_loop"][0]["err_p"], found["agc_loop"][0]["err_n"]
    detector = read["detector"][0]
    if (errp.lower(), errn.lower()) != (detector["err_p"].lower(), detector["err_n"].lower()):
        raise Fault(f"{source}: agc_loop's err_p, err_n ({errp}, {errn}) are not the detector's "
                    f"({detector['err_p']}, {detector['err_n']})")
    if errp.lower() == errn.lower():
        raise Fault(f"{source}: the detector's outputs share net {errp}")
    vci = read["agc_loop"][0]["vci"]
    extra = [ctl, "loop_gm_ctl", "loop_ota_out", lsp, lsn, "loop_servo_lsp", "loop_servo_lsn",
             errp, errn, "loop_agc_errp", "loop_agc_errn", vci] + outer
    every = [p.lower() for p in top_ports + extra]
    if len(set(every)) != len(every):
        raise Fault(f"{source}: a broken net is already a port of {TOP}")
    rule = "* " + "=" * 76
    head = [rule,
            "* begal_loops.inc : BEGAL top with its loops broken for the probe",
            rule,
            f"* Generated by benches/make_loops.py from {source} (make loops); do not edit.",
            "* Breaks, by instance type: offset_gm's and offset_gm2's ctl (offset loop),",
            "* offset_ota's out (OTA with its capacitor), cm_servo's lsp and lsn (CM servo),",
            "* agc_loop's err_p and err_n (AGC loop); agc_loop's vci brought out unbroken;",
            f"* agc_loop as {COPY}, its guard and start-value followers broken at their",
            "* feedback gates (xg1, xv1).",
            f".subckt begal_loops {' '.join(top_ports)}",
            f"+ {' '.join(extra[:7])}",
            f"+ {' '.join(extra[7:12])}",
            f"+ {' '.join(extra[12:])}"]
    copy = follower_copy(found_subckts[CELL][1])
    return "\n".join(head + out + [".ends begal_loops", ""] + copy + [""])


def main(argv):
    check = argv[1:] == ["--check"]
    if argv[1:] and not check:
        print(__doc__.split("\n")[0], file=sys.stderr)
        return 2
    try:
        text = loops()
    except Fault as fault:
        print(f"make_loops.py: failed: {fault}", file=sys.stderr)
        return 1
    if check:
        old = open(TARGET).read() if os.path.exists(TARGET) else None
        if old != text:
            print(f"make_loops.py: {TARGET} is not what {SOURCE} gives: run make loops", file=sys.stderr)
            return 1
        return 0
    with open(TARGET, "w") as file:
        file.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
