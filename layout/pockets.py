# pocket diodes of sensor_core

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = ["sensor_core", "divider", "stv_gen", "atv_gen"]
DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"
TOLERANCE = 0.01

# sensor_core instance of each block that holds pockets
GROUPS = [("xdiv", "divider", None), ("xstv", "stv_gen", None), ("xatv", "atv_gen", None)]


def read_spice(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split("$")[0].strip() for line in lines if line.strip() and not line.startswith("*")]


def subcircuits(text):
    found = {}
    current = None
    for line in read_spice(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = {"ports": [w.lower() for w in words[2:]], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current]["lines"].append(words)
    return found


def parameter(words, name):
    for word in words:
        if word.lower().startswith(name + "="):
            return float(word.split("=", 1)[1])
    raise ValueError("no %s= in: %s" % (name, " ".join(words)))


# schematic diodes as (flat p-well net, area, perimeter), in the order of each block
def schematic_diodes(texts):
    cells = {}
    for text in texts:
        cells.update(subcircuits(text))
    if "sensor_core" not in cells:
        raise ValueError("schematic: no sensor_core subcircuit")
    instances = {words[0].lower(): words for words in cells["sensor_core"]["lines"]}
    diodes = {}
    for instance, cell, _ in GROUPS:
        if instance not in instances or cell not in cells:
            raise ValueError("schematic: no %s of %s in sensor_core" % (instance, cell))
        outer = [w.lower() for w in instances[instance][1:1 + len(cells[cell]["ports"])]]
        ports = dict(zip(cells[cell]["ports"], outer))
        diodes[instance] = []
        for words in cells[cell]["lines"]:
            if len(words) > 3 and words[3].lower() == DIODE:
                local = words[1].lower()
                net = ports.get(local, "%s_%s" % (instance, local))
                diodes[instance].append((net, parameter(words, "area"), parameter(words, "perim"),
                                         "%s_%s" % (instance, words[0].lower())))
    return diodes


# drawn pockets as (net, area, perimeter): p-well holes in the n-well inside deep n-well
def drawn_pockets(gds):
    import klayout.db as db
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    dbu = layout.dbu

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    holes = (region(64, 18) - region(64, 20)).merged()
    taps = region(65, 44) & region(94, 20)

    # trace each pocket's tap up the metal stack to a label
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = {}
    for name, pair in [("tap", (65, 44)), ("licon", (66, 44)), ("li", (67, 20)), ("mcon", (67, 44)),
                       ("met1", (68, 20)), ("via1", (68, 44)), ("met2", (69, 20)), ("via2", (69, 44)),
                       ("met3", (70, 20)), ("via3", (70, 44)), ("met4", (71, 20))]:
        names[name] = l2n.make_layer(layout.layer(*pair), name)
    text1 = l2n.make_text_layer(layout.layer(68, 5), "met1_text")
    text2 = l2n.make_text_layer(layout.layer(69, 5), "met2_text")
    stack = ["tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(names[lower])
        l2n.connect(names[lower], names[upper])
    l2n.connect(names["met4"])
    l2n.connect(names["met1"], text1)
    l2n.connect(names["met2"], text2)
    l2n.extract_netlist()

    pockets = []
    for hole in holes.each():
        inside = taps & db.Region(hole)
        if inside.is_empty():
            raise ValueError("pocket at %s has no tap" % hole.bbox().to_dtype(dbu))
        center = next(inside.each()).bbox().center().to_dtype(dbu)
        net = l2n.probe_net(names["tap"], center)
        if net is None or not net.name:
            raise ValueError("pocket at %s: its tap reaches no label" % hole.bbox().to_dtype(dbu))
        pockets.append((net.name.lower(), hole.area() * dbu * dbu, hole.perimeter() * dbu))
    return pockets


# schematic diodes against drawn pockets, net by net; returns the mismatches
def compare(diodes, pockets):
    drawn = {}
    for net, area, perimeter in pockets:
        drawn.setdefault(net, []).append((area, perimeter))
    wanted = {}
    for group in diodes.values():
        for net, area, perimeter, _ in group:
            wanted.setdefault(net, []).append((area, perimeter))
    problems = []
    for net in sorted(set(drawn) | set(wanted)):
        have = sorted(drawn.get(net, []))
        need = sorted(wanted.get(net, []))
        if len(have) != len(need):
            problems.append("%s: %d drawn pockets, %d schematic diodes" % (net, len(have), len(need)))
            continue
        for (area, perimeter), (want_area, want_perimeter) in zip(have, need):
            if abs(area - want_area) > TOLERANCE * want_area or \
                    abs(perimeter - want_perimeter) > TOLERANCE * want_perimeter:
                problems.append("%s: drawn %.2f um2, %.2f um; schematic %.2f um2, %.2f um"
                                % (net, area, perimeter, want_area, want_perimeter))
    return problems


# one device for each set of parallel fingers
# The kit's binned models cost ngspice about 1 MB and much parse time a finger, so 3,800 fingers one by one
# do not simulate; nf carries the finger count as in the schematic.
def merge_fingers(magic):
    kept = []
    merged = {}
    order = []
    for line in magic.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "=" in words[5]:
            kept.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        sizes = dict(word.split("=", 1) for word in words[6:])
        key = (model, sizes.get("l"), gate, body, tuple(sorted((drain, source))))
        if key not in merged:
            merged[key] = {"name": words[0], "nodes": (drain, gate, source, body), "nf": 0,
                           "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "l": sizes["l"]}
            order.append(key)
        device = merged[key]
        device["nf"] += int(float(sizes.get("nf", "1")))
        for name in ("w", "ad", "as", "pd", "ps"):
            device[name] += float(sizes[name])
    devices = []
    for key in order:
        device = merged[key]
        devices.append("%s %s %s ad=%.4g pd=%.4g as=%.4g ps=%.4g w=%.4g l=%s nf=%d" % (
            device["name"], " ".join(device["nodes"]), key[0], device["ad"], device["pd"],
            device["as"], device["ps"], device["w"], device["l"], device["nf"]))
    ends = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends sensor_core"))
    return "\n".join(kept[:ends] + devices + kept[ends:]) + "\n"


# the blocks' operating-point guesses on the flat nets
# Sub-nA nodes at gmin = 1e-15 give Newton no path from zero, so the extraction keeps the schematic's.
def nodesets(texts):
    cells = {}
    for text in texts:
        cells.update(subcircuits(text))
    instances = {words[0].lower(): words for words in cells["sensor_core"]["lines"]}
    found = []
    for instance, cell, _ in GROUPS:
        outer = [w.lower() for w in instances[instance][1:1 + len(cells[cell]["ports"])]]
        ports = dict(zip(cells[cell]["ports"], outer))
        for words in cells[cell]["lines"]:
            if words[0].lower() == ".nodeset":
                line = " ".join(words)
                found.append(re.sub(r"v\((\w+)\)", lambda m: "v(%s)" % ports.get(
                    m.group(1).lower(), "%s_%s" % (instance, m.group(1).lower())), line, flags=re.I))
    return found


# Magic's netlist with each drawn pocket's diode under the schematic diode's flat name
def with_pockets(magic, diodes, pockets, guesses=()):
    drawn = {}
    for net, area, perimeter in pockets:
        drawn.setdefault(net, []).append((area, perimeter))
    lines = []
    for instance, _, _ in GROUPS:
        for net, _, _, name in diodes[instance]:
            if not drawn.get(net):
                raise ValueError("%s: no drawn pocket on %s" % (name, net))
            area, perimeter = drawn[net].pop(0)
            lines.append("%s %s VDDA %s area=%.4f perim=%.4f" % (name, net, DIODE, area, perimeter))
    left = sorted(net for net, rest in drawn.items() if rest)
    if left:
        raise ValueError("pockets on nets with no schematic diode: %s" % ", ".join(left))
    ends = re.search(r"^\.ends sensor_core\s*$", magic, re.M | re.I)
    if not ends:
        raise ValueError("Magic's netlist has no .ends sensor_core")
    return (magic[:ends.start()] + "* drawn pocket diodes\n" + "\n".join(lines) + "\n"
            + "".join(line + "\n" for line in guesses) + magic[ends.start():])


def schematic_texts():
    return [open(os.path.join(ROOT, "analog", name + ".spice")).read() for name in SCHEMATIC]


# Magic's match needs a schematic without the diodes that it cannot extract
def magic_netlist(gds):
    work = os.path.join("build", "pockets")
    os.makedirs(work, exist_ok=True)
    files = []
    for name, text in zip(SCHEMATIC, schematic_texts()):
        path = os.path.join(work, name + ".spice")
        with open(path, "w") as out:
            out.write("".join(line + "\n" for line in text.splitlines() if DIODE not in line))
        files.append('"%s"' % path)
    config = os.path.join(work, "sensor_core.toml")
    with open(config, "w") as out:
        out.write('include = "signoff/sensor_core.limits.toml"\n\n[[cell]]\nname = "sensor_core"\n'
                  'schematic = [%s]\nlayout = "%s"\nports = "VREF VDDA VSS I1 I2 VREF2"\n'
                  'parasitics = "c"\n' % (", ".join(files), gds))
    result = subprocess.run(["signoff", "extract", config], capture_output=True, text=True)
    print(result.stdout.strip())
    if result.returncode != 0:
        sys.exit("pockets: signoff extract failed\n" + result.stderr)
    return open(os.path.join("build", "extracted", "sensor_core.spice")).read()


def main(arguments):
    os.chdir(ROOT)
    gds = os.path.join("build", "layout", "sensor_core.gds")
    diodes = schematic_diodes(schematic_texts())
    pockets = drawn_pockets(gds)
    print("pockets: %d drawn, %d in the schematic" % (len(pockets), sum(len(d) for d in diodes.values())))
    if arguments[:1] == ["--check"]:
        problems = compare(diodes, pockets)
        for problem in problems:
            print("pockets: " + problem)
        print("pockets: %s" % ("drawn pockets match the schematic" if not problems else "%d mismatches" % len(problems)))
        return 1 if problems else 0
    netlist = with_pockets(merge_fingers(magic_netlist(gds)), diodes, pockets, nodesets(schematic_texts()))
    output = os.path.join("build", "extracted", "sensor_core_pockets.spice")
    with open(output, "w") as out:
        out.write(netlist)
    print("pockets: wrote " + output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
