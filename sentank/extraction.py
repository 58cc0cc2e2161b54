"""Parallel-finger merge and floating-net removal of an extracted cell."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
RESISTOR_MODELS = ("rhigh", "rppd", "rsil")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class ExtractionError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ExtractionError(f"unreadable number {text!r}")
    try:
        return float(match.group(1)) * SCALE[match.group(2).lower()]
    except ValueError:
        raise ExtractionError(f"unreadable number {text!r}") from None


def parse_mos(line):
    """Name, nodes, model and parameters of one MOS instance line, or None."""
    words = line.split()
    models = [index for index, word in enumerate(words) if word in MOS_MODELS]
    if not words or not words[0].upper().startswith("X") or not models:
        return None
    if models[0] != 5:
        raise ExtractionError(f"a MOS line needs four nodes: {line.strip()!r}")
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise ExtractionError(f"unreadable MOS parameter {word!r} in {line.strip()!r}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ExtractionError(f"MOS line without {key}: {line.strip()!r}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """Merge MOS fingers that share every node, model and length; drop shorted dummies.

    Returns the new netlist text and a count of (fingers read, devices written,
    dummies dropped). Drain and source may be swapped between fingers. The
    merged device takes the channel node that sorts first as its drain, and
    each finger's junction areas and perimeters are added on the side they
    belong to.
    """
    lines = text.splitlines()
    groups = {}
    order = []
    kept = []
    read = dropped = 0
    subckt = ends = False
    for line in lines:
        lowered = line.strip().lower()
        subckt |= lowered.startswith(".subckt")
        ends |= lowered.startswith(".ends")
        device = parse_mos(line)
        if device is None:
            kept.append(line)
            continue
        read += 1
        name, (drain, gate, source, bulk), model, parameters = device
        if drain == gate == source:
            dropped += 1
            continue
        swapped = (source, drain) < (drain, source)
        channel = (source, drain) if swapped else (drain, source)
        key = (model, parameters["l"], gate, bulk, channel)
        if key not in groups:
            groups[key] = {"name": name, "nodes": (channel[0], gate, channel[1], bulk),
                           "count": 0, "sums": dict.fromkeys(SUMMED, 0.0), "extra": {}}
            order.append(key)
            kept.append(key)
        group = groups[key]
        group["count"] += int(round(value(parameters.get("ng", "1"))))
        for item in SUMMED:
            source_item = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(item, item) \
                if swapped else item
            group["sums"][item] += value(parameters.get(source_item, "0"))
        for item, text_value in parameters.items():
            if item not in SUMMED and item not in ("l", "ng"):
                group["extra"][item] = text_value
    if not subckt or not ends:
        raise ExtractionError("the netlist holds no complete .subckt")
    if read == 0:
        raise ExtractionError("the netlist holds no MOS device")

    out = []
    for entry in kept:
        if isinstance(entry, str):
            out.append(entry)
            continue
        group = groups[entry]
        sums = group["sums"]
        words = [group["name"], *group["nodes"], entry[0],
                 f"w={sums['w'] * 1e6:.6g}u", f"l={entry[1]}", f"ng={group['count']}",
                 f"ad={sums['ad'] * 1e12:.6g}p", f"as={sums['as'] * 1e12:.6g}p",
                 f"pd={sums['pd'] * 1e6:.6g}u", f"ps={sums['ps'] * 1e6:.6g}u"]
        words += [f"{item}={text_value}" for item, text_value in sorted(group["extra"].items())]
        out.append(" ".join(words))
    return "\n".join(out) + "\n", (read, len(order), dropped)


def fold_floating(text):
    """Fold each net that only capacitors reach into the resistor it belongs to.

    Magic writes each resistor body as a net of its own, joined to the rest
    only through its capacitance, and signoff ties each such net to ground
    through 1e15 Ohm. With hundreds of them the default solver's matrix fills
    in and a run factorises many times slower. A body couples to both heads
    of its own resistor, so the resistor whose two heads couple to the net
    most is taken as its own. Other instances are left out, because a MIM
    with a plate on VSS would outscore the body's resistor through the body's
    capacitance to the substrate. Each of the net's capacitors is split in
    halves onto its resistor's heads, a net with no such resistor is dropped
    with its capacitors, and capacitors between the same two nets are then
    written as one. Returns the new text, the count
    of nets folded, the count dropped and the capacitance dropped in farads.
    """
    lines = text.splitlines()
    ports, used, capacitors, instances = set(), set(), {}, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports.update(words[2:])
        elif head.startswith("c"):
            if len(words) < 4:
                raise ExtractionError(f"unreadable capacitor: {line.strip()!r}")
            capacitors[words[0]] = (words[1], words[2], value(words[3]))
        elif head.startswith("rfloat"):
            continue
        elif head[0] in "xrmdqlv":
            nodes = [word for word in words[1:] if "=" not in word]
            used.update(nodes)
            if head[0] == "x" and len(nodes) >= 3 and nodes[-1].lower() in RESISTOR_MODELS:
                instances.append(nodes[:2])
    floating = {node for a, b, _ in capacitors.values() for node in (a, b)} - used - ports - {"0"}

    # find each floating net's resistor by its coupling to both heads
    coupling = {net: {} for net in floating}
    for a, b, farads in capacitors.values():
        for net, other in ((a, b), (b, a)):
            if net in floating:
                coupling[net][other] = coupling[net].get(other, 0.0) + farads
    heads = {}
    for net in floating:
        candidates = [(coupling[net][first] + coupling[net][second], first, second)
                      for first, second in instances
                      if first != second and first in coupling[net] and second in coupling[net]]
        if candidates:
            heads[net] = max(candidates)[1:]

    # split every capacitor of a folded net onto its resistor's heads, and
    # write one capacitor for each pair of nets
    kept, pairs, dropped = [], {}, 0.0
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("rfloat") and len(words) > 1 and words[1] in floating:
            continue
        if not words or words[0] not in capacitors:
            kept.append(line)
            continue
        a, b, farads = capacitors[words[0]]
        if (a in floating and a not in heads) or (b in floating and b not in heads):
            dropped += farads
            continue
        ends_a = heads[a] if a in floating else (a,)
        ends_b = heads[b] if b in floating else (b,)
        share = farads / (len(ends_a) * len(ends_b))
        for end_a in ends_a:
            for end_b in ends_b:
                if end_a != end_b:
                    pair = tuple(sorted((end_a, end_b)))
                    pairs[pair] = pairs.get(pair, 0.0) + share
    ends = max(index for index, line in enumerate(kept) if line.strip().lower().startswith(".ends"))
    kept[ends:ends] = [f"Cw{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(pairs.items())]
    return "\n".join(kept) + "\n", len(heads), len(floating) - len(heads), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sentank.extraction",
                                     description="merge parallel MOS fingers of an extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--fold-floating", action="store_true",
                        help="also fold nets that only capacitors reach, such as resistor bodies,"
                             " into their resistors")
    args = parser.parse_args(argv)
    source = Path(args.source)
    try:
        if not source.is_file():
            raise ExtractionError(f"{source} does not exist")
        text, (read, written, dropped) = merge(source.read_text())
        folded = lost = 0
        farads = 0.0
        if args.fold_floating:
            text, folded, lost, farads = fold_floating(text)
    except ExtractionError as error:
        print(f"extraction: failed: {error}", file=sys.stderr)
        return 1
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    flag = " --fold-floating" if args.fold_floating else ""
    header = (f"* Generated by `python3 -m sentank.extraction {source} {target}{flag}` from Magic's\n"
              f"* extraction: {read} MOS fingers merged into {written} devices, {dropped} shorted"
              f" dummies dropped.\n")
    if args.fold_floating:
        header += (f"* {folded} nets that only capacitors reach folded into their resistors,"
                   f" {lost} dropped with {farads * 1e15:.2f} fF.\n")
    target.write_text(header + text)
    print(f"extraction: {read} MOS fingers, {written} devices written, {dropped} shorted dummies dropped")
    if args.fold_floating:
        print(f"extraction: {folded} nets that only capacitors reach folded into their resistors,"
              f" {lost} dropped with {farads * 1e15:.2f} fF")
    print(f"extraction: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
