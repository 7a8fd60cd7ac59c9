"""Reduce Magic's extraction of kf_array to a netlist that simulates fast.

Magic extracts every finger of a transistor as a device of its own, every
shorted dummy too, and each resistor body as a net of its own that no device
touches and that Magic holds with 1e15 ohm to ground. On that netlist the
converter's transient benches run about three times slower than on the
schematic, and half of the time goes to the 154 floating body nets. This
writes an equivalent netlist:

* Fingers. The fingers of one transistor (same model, gate, bulk, length and
  finger width, and the same two channel nets) become one device with ng
  fingers and w their sum; ad, as, pd and ps are summed terminal by terminal,
  so every net keeps the junction area that Magic gave it. The shorted dummies
  of one net become one device the same way.
* Floating nets. A net joined to the circuit only through capacitors holds no
  charge of its own, so it is removed by the star-mesh transform: each pair of
  its neighbours i, j gains Ci Cj / sum(C). This is exact for the capacitance
  network; only the 1e15 ohm holders go.
* Capacitors. Couplings between the same two nets are summed; those under
  0.1 aF after the transform are left out, and their sum is printed.

Resistors, MIM capacitors and every other line are kept as Magic wrote them.

    python3 layout/reduce_extraction.py build/extracted/kf_array.spice OUT
"""

import argparse
from collections import OrderedDict, defaultdict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREAS = ("ad", "as", "pd", "ps")
SMALLEST_F = 1e-19


def parse_si(text):
    """Value of a SPICE number with an SI suffix (5u, 0.95p, 0.15514m)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def join_lines(lines):
    """Undo '+' continuations."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def is_mos(fields):
    return len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS


def merge_fingers(lines):
    """Transistor lines merged finger by finger; other lines kept in place."""
    groups = OrderedDict()
    body = []
    for line in lines:
        fields = line.split()
        if not is_mos(fields):
            body.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = dict(item.split("=", 1) for item in fields[6:])
        # one orientation for every finger: the lower net name is the drain
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        key = (model, drain, gate, source, bulk, params["l"], params["w"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(AREAS, 0.0)}
            body.append(key)
        group = groups[key]
        group["count"] += int(params.get("ng", "1"))
        for area in AREAS:
            group["sums"][area] += parse_si(params.get(area, "0"))
        group["extra"] = {k: v for k, v in params.items() if k not in AREAS + ("l", "w", "ng")}
    out = []
    for item in body:
        if isinstance(item, str):
            out.append(item)
            continue
        model, drain, gate, source, bulk, length, width = item
        group = groups[item]
        total = parse_si(width) * group["count"]
        sums = " ".join(f"{area}={group['sums'][area]:.6g}" for area in AREAS)
        extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
        out.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} "
            f"w={total:.6g} l={length} ng={group['count']} {sums} {extra}".rstrip()
        )
    return out


def eliminate_floating(lines):
    """Floating nets removed by the star-mesh transform; capacitors summed.

    Returns the lines, with the capacitors last in the subcircuit, and the
    total capacitance left out for being under SMALLEST_F.
    """
    floating = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("Rfloat"):
            floating.add(fields[1])
    caps = defaultdict(float)
    kept = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("Rfloat"):
            continue
        if fields and fields[0][0] in "Cc" and len(fields) == 4:
            a, b = fields[1], fields[2]
            if a != b:
                caps[frozenset((a, b))] += parse_si(fields[3])
            continue
        kept.append(line)
    neighbours = defaultdict(dict)
    for pair, value in caps.items():
        a, b = tuple(pair)
        neighbours[a][b] = value
        neighbours[b][a] = value
    for net in sorted(floating):
        around = neighbours.pop(net, {})
        total = sum(around.values())
        for other in around:
            del neighbours[other][net]
        others = sorted(around)
        for i, a in enumerate(others):
            for b in others[i + 1:]:
                added = around[a] * around[b] / total
                neighbours[a][b] = neighbours[a].get(b, 0.0) + added
                neighbours[b][a] = neighbours[b].get(a, 0.0) + added
    left_out = 0.0
    cap_lines = []
    for a in sorted(neighbours):
        for b in sorted(neighbours[a]):
            if a < b:
                value = neighbours[a][b]
                if value < SMALLEST_F:
                    left_out += value
                    continue
                cap_lines.append(f"Cw{len(cap_lines)} {a} {b} {value:.6g}")
    end = max(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:end] + cap_lines + kept[end:], left_out, len(floating)


def total_capacitance(lines):
    return sum(parse_si(line.split()[3]) for line in lines
               if line[:1] in "Cc" and len(line.split()) == 4)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("extracted", help="Magic's netlist, as signoff extract writes it")
    parser.add_argument("out", help="the reduced netlist")
    args = parser.parse_args()
    with open(args.extracted) as handle:
        lines = join_lines(handle.readlines())
    before = sum(1 for line in lines if is_mos(line.split()))
    magic_f = total_capacitance(lines)
    lines = merge_fingers(lines)
    after = sum(1 for line in lines if is_mos(line.split()))
    lines, left_out, floating = eliminate_floating(lines)
    kept_f = total_capacitance(lines)
    with open(args.out, "w") as handle:
        handle.write("* generated by layout/reduce_extraction.py from Magic's extraction; do not edit\n")
        handle.write("\n".join(lines) + "\n")
    print(f"{args.out}: {before} transistors as {after}, {floating} floating nets removed, "
          f"capacitors {kept_f * 1e15:.1f} fF of Magic's {magic_f * 1e15:.1f} fF "
          f"({left_out * 1e18:.2f} aF under {SMALLEST_F * 1e18:.1f} aF left out)")


if __name__ == "__main__":
    main()
