"""Join identical parallel devices of a drawn block's extraction into one device with m.

    python3 tools/pex_merge.py FLAT_SPICE SCHEMATIC OUT_SPICE

FLAT_SPICE is layout/pex.tcl's netlist (one flat .subckt, CELL_flat); SCHEMATIC the block's
cells/CELL.sp, whose .subckt line gives the name and the port order; OUT_SPICE the netlist the
benches simulate (signoff's `extracted` for the cell, which signoff matches against the schematic).

Devices join only when they are the same model with every parameter equal and the same nets on
every terminal (a MOSFET's drain and source may be swapped, with their ad/pd and as/ps): such
devices are exact copies in parallel, and one of them with m = N carries N times each current and
charge, so no nominal figure moves (the drawn oscillator's extraction: 146 MOSFETs become 39, a
band's short transients gave the same crossing times to the last printed digit, 24 Dec 2026). A
mismatch sample draws once for the joined device, where it drew once for each. Capacitors
keep their nets and values; they are written sorted by their nets, so that one drawing always gives
the same text (Magic lists them in a different order each run). A line of any other kind stops the
script (the extraction has no wire resistance). Net names: Magic's generated names end in '#',
which becomes '_h'. The output says it is generated, and by what.
"""
import re
import sys


def main():
    flat, schem, out = sys.argv[1:4]
    sub = None
    for line in open(schem):
        if line.lower().startswith(".subckt"):
            sub = line.split()
            break
    if sub is None:
        sys.exit(f"pex_merge: no .subckt line in {schem}")
    name, ports = sub[1], sub[2:]

    lines = open(flat).read().splitlines()
    # join continuation lines
    body, inside, head = [], False, None
    for ln in lines:
        if ln.lower().startswith(".subckt"):
            inside, head = True, ln.split()
            continue
        if ln.lower().startswith(".ends"):
            inside = False
            continue
        if inside:
            if ln.startswith("+") and body:
                body[-1] += " " + ln[1:].strip()
            elif ln.strip():
                body.append(ln.strip())
    if head is None:
        sys.exit(f"pex_merge: no .subckt in {flat}")
    given = head[2:]
    if given and sorted(given) != sorted(ports):
        sys.exit(f"pex_merge: {flat} has ports {given}, the schematic {ports}")

    def net(n):
        return re.sub(r"#", "_h", n)

    groups, order, capl = {}, [], []
    nfet = 0
    for ln in body:
        t = ln.split()
        if t[0][0] in "Cc":
            # a coupling or ground capacitance: its two nets in name order, so that the line's
            # text does not depend on the order Magic found them in (Magic's trailing comment,
            # such as '$ **FLOATING', is kept)
            if len(t) < 4 or (len(t) > 4 and not t[4].startswith("$")):
                sys.exit(f"pex_merge: cannot read {ln}")
            a, b = sorted((net(t[1]), net(t[2])))
            capl.append((a, b, " ".join(t[3:])))
            continue
        if not t[0][0] in "Xx":
            # layout/pex.tcl extracts no wire resistance: a line of another kind is not read
            sys.exit(f"pex_merge: no rule for {ln}")
        model_i = next(i for i, x in enumerate(t) if x.startswith("sky130_"))
        nets = [net(x) for x in t[1:model_i]]
        model = t[model_i]
        params = dict(x.split("=", 1) for x in t[model_i + 1:] if "=" in x)
        if any("=" not in x for x in t[model_i + 1:]):
            sys.exit(f"pex_merge: cannot read {ln}")
        if "fet" in model:
            nfet += 1
            d, g, s, b = nets
            sd = sorted([(d, params.get("ad"), params.get("pd")),
                         (s, params.get("as"), params.get("ps"))])
            rest = tuple(sorted((k, v) for k, v in params.items()
                                if k not in ("ad", "pd", "as", "ps")))
            key = (model, g, b, tuple(sd), rest)
            (d, ad, pd), (s, as_, ps) = sd
            canon = [d, g, s, b]
            p = dict(params)
            for k, v in (("ad", ad), ("pd", pd), ("as", as_), ("ps", ps)):
                if v is None:
                    p.pop(k, None)
                else:
                    p[k] = v
        else:
            key = (model, tuple(nets), tuple(sorted(params.items())))
            canon, p = nets, dict(params)
        if key not in groups:
            groups[key] = [canon, model, p, 0]
            order.append(key)
        groups[key][3] += 1

    # Magic lists the capacitors in an order (and numbers them) differently from one run to the
    # next; sorted by their nets and named in that order, the netlist is the same text each time,
    # so every extraction of one drawing gives the benches the same matrix and the same figures.
    capl.sort()
    caps = [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(capl)]
    used = set()
    for canon, _, _, _ in groups.values():
        used.update(canon)
    for ln in caps:
        used.update(ln.split()[1:3])
    missing = [x for x in ports if x not in used]
    if missing:
        sys.exit(f"pex_merge: {flat} has no net named {missing} (the block's port labels)")
    nmos = sum(1 for key in order if "fet" in groups[key][1])

    with open(out, "w") as f:
        f.write(f"* generated by tools/pex_merge.py from {flat} (layout/pex.tcl): identical parallel "
                f"devices joined with m; do not edit\n")
        f.write(f".subckt {name} {' '.join(ports)}\n")
        for k, key in enumerate(order):
            canon, model, p, n = groups[key]
            ps = " ".join(f"{a}={b}" for a, b in p.items() if a.lower() != "m")
            mm = int(p.get("m", p.get("M", "1")))
            m = f" m={n * mm}" if n * mm > 1 else ""
            f.write(f"X{k} {' '.join(canon)} {model} {ps}{m}\n")
        for ln in caps:
            f.write(ln + "\n")
        f.write(f".ends {name}\n")
    nx = sum(1 for l in body if l[0] in "Xx")
    print(f"pex_merge: {name}: {nx} devices ({nfet} MOSFETs) -> {len(order)} ({nmos} MOSFETs), "
          f"{len(caps)} capacitors, ports {' '.join(ports)}")


if __name__ == "__main__":
    main()
