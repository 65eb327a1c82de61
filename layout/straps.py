"""Strap and via resistance of the switch path in the drawn channel.

Run: OPENBLAS_NUM_THREADS=1 klayout -zz -r layout/straps.py -rd gds=build/layout/channel.gds

The capacitance-only extraction leaves this resistance out. The switch is the
only user of TopMetal1, so its area is taken around the TopMetal1 shapes. The
ac and pgnd nets are found from their TopMetal1 labels and each is solved as a
resistor network. The net is cut into 50 nm rows along the fingers and into
columns across them: one per source or drain stripe, one stripe pitch either
side of it, and columns of at most 1.5 um over the plates beside the device.
Each row and column holds one node per metal, Metal1 to TopMetal1, joined to
the next row by the metal's width in the column, to the next column where the
metal crosses the column edge, and to the metal above by the contacts or vias
whose centres lie in it. Each stripe takes its fingers' share of the current,
spread evenly over its contacts, and the current leaves at the port edge of
TopMetal1. The resistance is the power in the network over the current
squared, at the kit's typical values and at its high-end values.
"""
import numpy
import pya

# sheet (ohm/sq) and cut (ohm each) resistances
# typical: libs.tech/parasitics/itf/sg13g2_typ.itf (RPSQ, RPV), the same as the
# first style of libs.tech/magic/ihp-sg13g2-extract.tech and the RSH_RES_*
# values of libs.tech/klayout/tech/lvs/rule_decks/res_extraction.lvs
# high: the "high-end corner" style of libs.tech/magic/ihp-sg13g2-extract.tech
VALUES = {
    "typical": {"cont": 17.0, "via": 9.0, "topvia1": 2.2, "metal1": 0.110, "metal": 0.088, "topmetal1": 0.018},
    "high": {"cont": 22.0, "via": 20.0, "topvia1": 4.0, "metal1": 0.135, "metal": 0.103, "topmetal1": 0.021},
}

METALS = [("metal1", 8), ("metal2", 10), ("metal3", 30), ("metal4", 50), ("metal5", 67), ("topmetal1", 126)]
CUTS = [("via1", 19), ("via2", 29), ("via3", 49), ("via4", 66), ("topvia1", 125)]
ROW = 0.05
SIDE_COLUMN = 1.5

layout = pya.Layout()
layout.read(gds)
top = layout.cell("channel")
dbu = layout.dbu

# the switch and its ring, around the TopMetal1 straps
switch_area = pya.Region(top.begin_shapes_rec(layout.find_layer(126, 0))).bbox().enlarged(3000, 3000)


def region(number, datatype=0):
    index = layout.find_layer(number, datatype)
    found = pya.Region(top.begin_shapes_rec(index)) if index is not None else pya.Region()
    return (found & pya.Region(switch_area)).merged()


def sheet(name, value):
    if name in ("metal1", "topmetal1"):
        return value[name]
    return value["metal"]


def cut_value(name, value):
    return value["topvia1"] if name == "topvia1" else value["via"]


metals = {name: region(number) for name, number in METALS}
cuts = {name: region(number) for name, number in CUTS}
activ, thick_oxide, gatpoly, cont = region(1), region(44), region(5), region(6)

# device outline, gates and contacts
device_box = (activ & thick_oxide).bbox()
gate_centers = sorted(polygon.bbox().center().x for polygon in (gatpoly & pya.Region(device_box)).merged().each())
pitch = gate_centers[1] - gate_centers[0]
device_contacts = cont.inside(pya.Region(device_box))


def net_of(label):
    """The net's shapes by layer, grown from its labelled TopMetal1 down to the contacts."""
    texts = layout.layer(126, 25)
    point = next(shape.text.trans.disp for shape in top.shapes(texts).each() if shape.is_text() and shape.text.string == label)
    found = {"topmetal1": metals["topmetal1"].interacting(pya.Region(pya.Box(point, point).enlarged(1, 1)))}
    while True:
        before = sum(part.count() for part in found.values())
        for (lower, _), (upper, _), (cut, _) in zip(METALS, METALS[1:], CUTS):
            if upper in found:
                found[cut] = cuts[cut].interacting(found[upper])
                found[lower] = metals[lower].interacting(found[cut])
            if lower in found:
                found[cut] = cuts[cut].interacting(found[lower])
                found[upper] = metals[upper].interacting(found[cut])
        if sum(part.count() for part in found.values()) == before:
            break
    found["cont"] = device_contacts.interacting(found["metal1"])
    return found


def centers(cut_region):
    return numpy.array([[polygon.bbox().center().x, polygon.bbox().center().y] for polygon in cut_region.each()]).reshape(-1, 2)


def block_solve(diagonal, upper, rhs):
    """Block-tridiagonal solve by rows; upper[j] couples row j to row j + 1."""
    rows = len(diagonal)
    reduced, carried = [None] * rows, [None] * rows
    reduced[0], carried[0] = diagonal[0], rhs[0]
    for j in range(1, rows):
        coupling = upper[j - 1]
        factor = numpy.linalg.solve(reduced[j - 1], coupling).T
        reduced[j] = diagonal[j] - factor @ coupling
        carried[j] = rhs[j] - factor @ carried[j - 1]
    solution = [None] * rows
    solution[-1] = numpy.linalg.solve(reduced[-1], carried[-1])
    for j in range(rows - 2, -1, -1):
        solution[j] = numpy.linalg.solve(reduced[j], carried[j] - upper[j] @ solution[j + 1])
    return solution


def network(net, stripes, port_top):
    """Metal widths, edge lengths and cut counts per row and column of the net."""
    extent = pya.Region()
    for name, _ in METALS:
        extent += net[name]
    box = extent.bbox()
    bottom = box.bottom
    rows = int(numpy.ceil((box.top - bottom) * dbu / ROW - 1e-9))
    edges_y = bottom + numpy.arange(rows + 1) * ROW / dbu

    # column edges: stripe slices, then side columns out to the plates' ends
    inner = [stripes[0][0] - pitch] + [center + pitch for center, _ in stripes]
    left = numpy.linspace(box.left, inner[0], int(numpy.ceil((inner[0] - box.left) * dbu / SIDE_COLUMN)) + 1)
    right = numpy.linspace(inner[-1], box.right, int(numpy.ceil((box.right - inner[-1]) * dbu / SIDE_COLUMN)) + 1)
    edges_x = numpy.concatenate([left[:-1], inner, right[1:]]) if box.left < inner[0] else numpy.concatenate([inner, right[1:]])
    columns = len(edges_x) - 1
    middles = (edges_x[:-1] + edges_x[1:]) / 2

    # metal width per row and column, and metal along each inner column edge
    width = numpy.zeros((len(METALS), rows, columns))
    crossing = numpy.zeros((len(METALS), rows, columns - 1))
    for layer_number, (name, _) in enumerate(METALS):
        for piece in net[name].decompose_trapezoids_to_region().each():
            piece_box = piece.bbox()
            overlap_y = numpy.clip(numpy.minimum(edges_y[1:], piece_box.top) - numpy.maximum(edges_y[:-1], piece_box.bottom), 0, None)
            overlap_x = numpy.clip(numpy.minimum(edges_x[1:], piece_box.right) - numpy.maximum(edges_x[:-1], piece_box.left), 0, None)
            width[layer_number] += numpy.outer(overlap_y, overlap_x) / (ROW / dbu) * dbu
            inside = (edges_x[1:-1] > piece_box.left) & (edges_x[1:-1] < piece_box.right)
            crossing[layer_number] += numpy.outer(overlap_y, inside) * dbu

    # cuts per row and column, by their centres
    def per_cell(points):
        row = numpy.clip(((points[:, 1] - bottom) // (ROW / dbu)).astype(int), 0, rows - 1)
        column = numpy.clip(numpy.searchsorted(edges_x, points[:, 0], side="right") - 1, 0, columns - 1)
        counts = numpy.zeros((rows, columns))
        numpy.add.at(counts, (row, column), 1)
        return counts

    levels = numpy.array([per_cell(net[name + "_centers"]) for name, _ in CUTS])

    # A cut whose cell holds no node of one of its metals would be tied to the
    # port instead, so every cut must land on both.
    for level, (name, _) in enumerate(CUTS):
        stranded = (levels[level] > 0) & ((width[level] <= 1e-6) | (width[level + 1] <= 1e-6))
        assert not stranded.any(), f"{int(levels[level][stranded].sum())} {name} cuts without both metals in their cell"

    # channel current per contact: the stripe's share, evenly over its contacts
    injected = numpy.zeros((rows, columns))
    total_fingers = sum(fingers for _, fingers in stripes)
    for center, fingers in stripes:
        points = net["cont_centers"][numpy.abs(net["cont_centers"][:, 0] - center) < pitch / 2]
        injected += per_cell(points) * fingers / total_fingers / len(points)
    port_row = rows - 1 if port_top else 0
    return width, crossing, levels, injected, middles, port_row


def solve(geometry, value):
    """Power by element for 1 A through the net, in ohm."""
    width, crossing, levels, injected, middles, port_row = geometry
    layers, rows, columns = width.shape
    present = width > 1e-6
    present[-1, port_row] = False
    names = [name for name, _ in METALS]
    cut_names = [name for name, _ in CUTS]

    # node numbers within each row
    number = numpy.full((layers, rows, columns), -1)
    sizes = []
    for row in range(rows):
        nodes = numpy.nonzero(present[:, row, :])
        number[nodes[0], row, nodes[1]] = numpy.arange(len(nodes[0]))
        sizes.append(len(nodes[0]))

    diagonal = [numpy.zeros((size, size)) for size in sizes]
    upper = [numpy.zeros((sizes[row], sizes[row + 1])) for row in range(rows - 1)]
    rhs = [numpy.zeros(size) for size in sizes]
    elements = []

    def couple(row_a, a, row_b, b, conductance, name):
        if a >= 0:
            diagonal[row_a][a, a] += conductance
        if b >= 0:
            diagonal[row_b][b, b] += conductance
        if a >= 0 and b >= 0:
            if row_a == row_b:
                diagonal[row_a][a, b] -= conductance
                diagonal[row_a][b, a] -= conductance
            else:
                upper[row_a][a, b] -= conductance
        elements.append((row_a, a, row_b, b, conductance, name))

    for layer in range(layers):
        rho = sheet(names[layer], value)
        for row in range(rows):
            for column in range(columns):
                here = width[layer, row, column]
                if here <= 1e-6:
                    continue
                node = number[layer, row, column]
                if row + 1 < rows and width[layer, row + 1, column] > 1e-6:
                    resistance = rho * ROW / 2 * (1 / here + 1 / width[layer, row + 1, column])
                    couple(row, node, row + 1, number[layer, row + 1, column], 1 / resistance, names[layer])
                if column + 1 < columns and crossing[layer, row, column] > 1e-6:
                    length = middles[column + 1] - middles[column]
                    couple(row, node, row, number[layer, row, column + 1], crossing[layer, row, column] / (rho * length * dbu), names[layer])
    for level in range(layers - 1):
        for row, column in zip(*numpy.nonzero(levels[level])):
            couple(row, number[level, row, column], row, number[level + 1, row, column],
                   levels[level, row, column] / cut_value(cut_names[level], value), cut_names[level])
    for row, column in zip(*numpy.nonzero(injected)):
        rhs[row][number[0, row, column]] += injected[row, column]

    voltage = block_solve(diagonal, upper, rhs)

    def potential(row, node):
        return voltage[row][node] if node >= 0 else 0.0

    parts = {}
    for row_a, a, row_b, b, conductance, name in elements:
        parts[name] = parts.get(name, 0.0) + conductance * (potential(row_a, a) - potential(row_b, b)) ** 2
    delivered = sum(rhs[row] @ voltage[row] for row in range(rows))
    assert abs(sum(parts.values()) - delivered) < 1e-9 * max(delivered, 1.0)
    return parts


report = []
totals = {corner: 0.0 for corner in VALUES}
for name in ("pgnd", "ac"):
    net = net_of(name)
    for key in ["cont"] + [cut for cut, _ in CUTS]:
        net[key + "_centers"] = centers(net[key])
    port_top = net["topmetal1"].bbox().center().y > device_box.center().y
    stripes = []
    for center in sorted({polygon.bbox().center().x for polygon in net["cont"].each()}):
        stripes.append((center, sum(1 for gate in gate_centers if abs(gate - center) < pitch)))
    total_fingers = sum(fingers for _, fingers in stripes)
    contacts = {center: int(numpy.sum(numpy.abs(net["cont_centers"][:, 0] - center) < pitch / 2)) for center, _ in stripes}

    # geometry summary
    inner = stripes[1][0]
    over = pya.Region(pya.Box(int(inner - pitch / 2), device_box.bottom, int(inner + pitch / 2), device_box.top))
    per_stripe = {cut: net[cut].inside(over).count() for cut in ("via1", "via2", "via3", "via4")}
    band = pya.Region(pya.Box(top.bbox().left, device_box.bottom - 300, top.bbox().right, device_box.top + 300))
    end_plate = (net["metal2"] - band).bbox()
    side_plate = (net["metal2"] & band - pya.Region(device_box.enlarged(300, 300))).bbox()
    report.append(f"{name}: {len(stripes)} stripes serving {total_fingers} fingers; per inner stripe over the fingers "
                  f"{contacts[inner]} contacts, {per_stripe['via1']} Via1, {per_stripe['via2']} Via2, "
                  f"{per_stripe['via3']} Via3, {per_stripe['via4']} Via4; Metal2 to Metal4 stripes "
                  f"{min(p.bbox().width() for p in (net['metal2'] & over).each()) * dbu:.2f} um wide")
    report.append(f"  Metal2 to Metal4 plates {end_plate.width() * dbu:.2f} x {end_plate.height() * dbu:.2f} um beyond the finger ends "
                  f"and {side_plate.width() * dbu:.2f} x {side_plate.height() * dbu:.2f} um beside the fingers; "
                  f"Metal5 {net['metal5'].bbox().width() * dbu:.2f} x {net['metal5'].bbox().height() * dbu:.2f} um, "
                  f"TopMetal1 {net['topmetal1'].bbox().width() * dbu:.2f} x {net['topmetal1'].bbox().height() * dbu:.2f} um; "
                  f"in the net Via2 {net['via2'].count()}, Via3 {net['via3'].count()}, Via4 {net['via4'].count()}, "
                  f"TopVia1 {net['topvia1'].count()}")

    geometry = network(net, stripes, port_top)
    for corner, value in VALUES.items():
        parts = {"contacts": sum(value["cont"] / contacts[center] * (fingers / total_fingers) ** 2 for center, fingers in stripes)}
        parts.update(solve(geometry, value))
        side_total = sum(parts.values())
        totals[corner] += side_total
        detail = ", ".join(f"{key} {ohms * 1000:.1f}" for key, ohms in parts.items())
        report.append(f"  {corner}: {side_total * 1000:.1f} mohm ({detail} mohm)")

for corner, ohms in totals.items():
    report.append(f"total {corner}: {ohms * 1000:.1f} mohm (limit 500 mohm at typical)")
report.append("Left out: crowding where a 0.59 um stripe widens into its 1.66 um column of plate, "
              "(0.088 / pi) ln(1.66 / 0.59) = 29 mohm per stripe and metal, about 1 mohm per net "
              "with Metal2 to Metal4 in parallel and each stripe's share.")
text = "\n".join(report)
print(text)
