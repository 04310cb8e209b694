# ============================================================================
# row.py    Row frame of a cell on the kit's CoreSite
# ============================================================================

from dataclasses import dataclass

from vela_carry import kit


@dataclass(frozen=True)
class Frame:
    sites:    int
    width:    float
    height:   float
    template: kit.RowTemplate


def frame(canvas, sites):
    template = kit.row_template(canvas.kit.root)
    width = round(sites * template.site.width, 4)
    height = template.height

    # Rails
    canvas.box("Metal1", 0, template.vss_rail[0], width, template.vss_rail[1])
    canvas.box("Metal1", 0, template.vdd_rail[0], width, template.vdd_rail[1])

    # Tie strips under the rails
    canvas.box("Activ", 0, template.ptap[0], width, template.ptap[1])
    canvas.box("Activ", 0, template.ntap[0], width, template.ntap[1])
    first, pitch, size = template.tie_contacts
    x = first
    while x + size <= width + 1e-9:
        canvas.box("Cont", x, template.ptap_contact_y[0], x + size, template.ptap_contact_y[1])
        canvas.box("Cont", x, template.ntap_contact_y[0], x + size, template.ntap_contact_y[1])
        x = round(x + pitch, 4)

    # Wells and implants
    bottom, top, overhang = template.nwell
    canvas.box("NWell", -overhang, bottom, width + overhang, top)
    bottom, top, overhang = template.psd_pmos
    canvas.box("pSD", -overhang, bottom, width + overhang, top)
    bottom, top, overhang = template.psd_tie
    canvas.box("pSD", -overhang, bottom, width + overhang, top)

    # Boundary
    canvas.box("prBoundary", 0, 0, width, height, purpose="boundary")
    return Frame(sites, width, height, template)


def pin(canvas, name, rects, label_at=None):
    for rect in rects:
        canvas.box("Metal1", *rect, purpose="pin")
    x1, y1, x2, y2 = rects[0]
    x, y = label_at or ((x1 + x2) / 2, (y1 + y2) / 2)
    canvas.text("Metal1", "text", name, x, y)


def rail_pins(canvas, frame):
    template = frame.template
    pin(canvas, "VSS", [(0, template.vss_rail[0], frame.width, template.vss_rail[1])])
    pin(canvas, "VDD", [(0, template.vdd_rail[0], frame.width, template.vdd_rail[1])])
