import sys

import klayout.db as db

# the stock flow writes the block's pins on the pin purpose alone, which is no mask layer, so each
# pin gets its metal on the drawing purpose, and the grid's VDD and VSS take the schematic's names
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
PIN, LABEL, DRAWING = 16, 5, 20
NAMES = {"VDD": "vdd", "VSS": "vss"}


def fail(message):
    print(f"seq_gds: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) != 4:
        fail("usage: seq_gds.py ROUTED.gds OUT.gds PORT,PORT,...")
    source, target, ports = sys.argv[1], sys.argv[2], sys.argv[3].split(",")

    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{source} has {len(tops)} top cells")
    top = tops[0]

    added = 0
    labelled = {}
    for number, name in METALS.items():
        pin_index = layout.find_layer(number, PIN)
        pins = db.Region(top.shapes(pin_index)) if pin_index is not None else db.Region()
        if not pins.is_empty():
            drawing = top.shapes(layout.layer(number, DRAWING))
            drawing.insert(pins)
            added += pins.count()

        label_index = layout.find_layer(number, LABEL)
        if label_index is None:
            continue
        for shape in list(top.shapes(label_index).each()):
            if not shape.is_text():
                continue
            text = shape.text
            port = NAMES.get(text.string, text.string)
            if port not in ports:
                fail(f"label {text.string} on {name} is no port of the block")
            if port in labelled:
                fail(f"port {port} is labelled twice")
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            if (pins & spot).is_empty():
                fail(f"label {text.string} on {name} is not on a pin of {name}")
            shape.text = db.Text(port, text.trans)
            labelled[port] = name

    missing = [port for port in ports if port not in labelled]
    if missing:
        fail(f"no label for {', '.join(missing)} in {source}")
    layout.write(target)
    print(f"seq_gds: {added} pins drawn on their metal, {len(labelled)} ports labelled, written to {target}")


main()
