import os
import sys

import klayout.db as db

# sky130 GDS layers
TAP = (65, 44)
PSDM = (94, 20)
NWELL = (64, 20)
DNWELL = (64, 18)
CAPM = (89, 44)
CONDUCTORS = [("li", (67, 20)), ("m1", (68, 20)), ("m2", (69, 20)), ("m3", (70, 20)), ("m4", (71, 20)), ("m5", (72, 20))]
CUTS = [("licon", (66, 44)), ("mcon", (67, 44)), ("via1", (68, 44)), ("via2", (69, 44)), ("via3", (70, 44)), ("via4", (71, 44))]
LABEL_PURPOSES = (5, 16)


class CheckError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def labels(layout, top, name=None):
    """Places of the text labels called name (any name if None), with the conductor and name of each."""
    found = []
    for conductor, (number, _) in CONDUCTORS:
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text() and name in (None, shape.text.string):
                    found.append((conductor, shapes.trans() * (db.Point() + shape.text.trans.disp), shape.text.string))
                shapes.next()
    return found


def untied_taps(path, pin="vss"):
    """Centres in um of the p-tap regions with no metal path to a label called pin."""
    layout, top = read(path)
    layout.flatten(top.cell_index(), -1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(key, name):
        index = layout.find_layer(*key)
        if index is None:
            index = layout.layer(*key)
        return extractor.make_layer(index, name)

    tap = layer(TAP, "tap")
    psdm = layer(PSDM, "psdm")
    nwell = layer(NWELL, "nwell")
    capm = layer(CAPM, "capm")
    dnwell = layer(DNWELL, "dnwell")
    ptap = (tap & psdm) - nwell
    extractor.register(ptap, "ptap")

    # a p-well over deep n-well is the body of its own devices, so its taps go to a port of its own
    isolated = ptap & dnwell
    extractor.register(isolated, "isolated")
    metals = {name: layer(key, name) for name, key in CONDUCTORS}
    cuts = {name: layer(key, name) for name, key in CUTS}

    # a via3 over the MIM's top plate lands on the plate, not on metal3
    via3_on_metal3 = cuts["via3"] - capm
    extractor.register(via3_on_metal3, "via3_on_metal3")

    for region in [ptap, *metals.values()]:
        extractor.connect(region)
    for region in cuts.values():
        extractor.connect(region)
    stack = [
        (ptap, cuts["licon"], metals["li"]),
        (metals["li"], cuts["mcon"], metals["m1"]),
        (metals["m1"], cuts["via1"], metals["m2"]),
        (metals["m2"], cuts["via2"], metals["m3"]),
        (metals["m3"], via3_on_metal3, metals["m4"]),
        (metals["m4"], cuts["via4"], metals["m5"]),
    ]
    for lower, cut, upper in stack:
        extractor.connect(lower, cut)
        extractor.connect(cut, upper)
    extractor.connect(cuts["via3"], metals["m4"])
    extractor.extract_netlist()

    def net_of(conductor, point, name):
        net = extractor.probe_net(metals[conductor], point)
        if net is None:
            raise CheckError(f"the label {name} at ({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) is on no {conductor} shape")
        return net.cluster_id

    pins = labels(layout, top, pin)
    if not pins:
        raise CheckError(f"{path} has no label {pin}")
    tied = {net_of(*place) for place in pins}
    labelled = {net_of(*place) for place in labels(layout, top)}

    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"no circuit was extracted from {path}")
    untied = db.Region()
    for net in circuit.each_net():
        if net.cluster_id not in tied:
            untied += extractor.shapes_of_net(net, ptap, True) - isolated
        if net.cluster_id not in labelled:
            untied += extractor.shapes_of_net(net, ptap, True) & isolated
    places = []
    for polygon in untied.merged().each():
        centre = polygon.bbox().center()
        places.append((centre.x * layout.dbu, centre.y * layout.dbu))
    return sorted(places), ptap.merged().count()


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: tap_check.py GDS [PIN]", file=sys.stderr)
        return 2
    pin = argv[2] if len(argv) == 3 else "vss"
    try:
        places, regions = untied_taps(argv[1], pin)
    except CheckError as error:
        print(f"tap_check: {error}", file=sys.stderr)
        return 2
    if regions == 0:
        print(f"tap_check: {argv[1]} has no p-tap", file=sys.stderr)
        return 2
    for x, y in places:
        print(f"untied p-tap at ({x:.3f}, {y:.3f}) um")
    if places:
        print(f"tap_check: {len(places)} of {regions} p-tap regions have no metal path to {pin}, or over deep n-well to a port")
        return 1
    print(f"tap_check: all {regions} p-tap regions reach {pin} on metal, or over deep n-well a port")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
