from .. import tech as technology
from ..geometry import Canvas
from ..primitives.taps import tap_row
from . import bitcell6t


def clearance(plan):
    """Distance from the cell's sides to a tie's diffusion, past the bitcell's shared edge contacts and implant."""
    rule = plan.kit.rule
    edge = rule("Cnt_a") / 2 + rule("Cnt_c")  # diffusion of the bitcell's edge contacts
    return round(edge + max(rule("Act_b"), rule("pSD_c") + rule("pSD_d1"), rule("pSD_d") + rule("pSD_c1")), 6)


def draw(size=None, kit=None):
    kit = kit or technology.load()
    plan = bitcell6t.Plan(size or bitcell6t.sizes(), kit)
    rule = kit.rule
    width, height = plan.width, plan.height
    cell = Canvas("tapstrap", kit)
    left = clearance(plan)
    length = round(width - 2 * left, 6)
    via1 = plan.via1

    # SUBSTRATE TIES, under the VSS rails
    well_bottom = plan.well[0]
    top = round(min(well_bottom - rule("NW_f"), plan.implant[0] - rule("pSD_b")) - rule("pSD_c1"), 6)
    tie_height = kit.down(top - plan.vss_rail[0] + via1 / 2)
    tie_height = max(tie_height, 2 * rule("Cnt_c") + rule("Cnt_a"))
    bottom = round(top - tie_height, 6)
    substrate = tap_row("ptap", length, tie_height, implant=False, kit=kit, name="tapstrap_ptap")
    ties = [cell.place(substrate, left, bottom)["tie"][0]]
    ties.append(cell.place(substrate, width - left, height - bottom, mirror_x=True, mirror_y=True)["tie"][0])
    # The ties' pSD runs to the cell's top and bottom, where it merges with a mirrored row's.
    margin = rule("pSD_c1")
    cell.box("pSD", left - margin, 0, width - left + margin, top + margin)
    cell.box("pSD", left - margin, round(height - top - margin, 6), width - left + margin, height)
    for tie, rail in zip(ties, [track for net, track in plan.rails() if net == "VSS"]):
        strap_to_rail(cell, plan, "VSS", tie.box, rail)

    # N-WELL TIE, under the VDD rail
    margin = rule("NW_e")
    well_tie = tap_row("ntap", length, round(height - 2 * (well_bottom + margin), 6), kit=kit, name="tapstrap_ntap")
    tie = cell.place(well_tie, left, well_bottom + margin)["tie"][0]
    strap_to_rail(cell, plan, "VDD", tie.box, plan.vdd_rail)
    cell.box("NWell", 0, well_bottom, width, round(height - well_bottom, 6))

    # IMPLANT AT THE SIDES, over a neighbouring bitcell's pull-up contacts
    reach = round(plan.edge_diffusion + rule("pSD_c"), 6)
    cell.box("pSD", 0, plan.implant[0], reach, plan.implant[1])
    cell.box("pSD", round(width - reach, 6), plan.implant[0], width, plan.implant[1])

    # RAILS AND BITLINES PASS THROUGH
    for net, (low, high) in plan.rails():
        cell.pin(net, "Metal2", (0.0, round(low, 6), width, round(high, 6)))

    # SUPPLY STRAPS ON METAL3
    # Tap cells stacked in a tap row join every row's rails into the array's supply grid.
    half = plan.via2 / 2
    for net, (left, right) in straps(plan).items():
        cell.wire(net, "Metal3", left, 0.0, right, height)
        middle = round((left + right) / 2, 6)
        for low, high in [track for name, track in plan.rails() if name == net]:
            for centre in _via_centres(plan, low, high):
                cell.box("Via2", middle - half, centre - half, middle + half, centre + half)
    cell.box("prBoundary", 0, 0, width, height)
    cell.plan = plan
    return cell


def straps(plan):
    """x spans of the VSS and VDD straps along y, either side of the cell's middle."""
    kit, rule = plan.kit, plan.kit.rule
    width = kit.up(max(rule("Mn_a"), plan.via2 + 2 * rule("Vn_c1")))
    gap = kit.up(max(rule("Mn_b"), rule("Mn_e")))
    middle = plan.width / 2
    return {"VSS": (round(middle - gap / 2 - width, 6), round(middle - gap / 2, 6)),
            "VDD": (round(middle + gap / 2, 6), round(middle + gap / 2 + width, 6))}


def _via_centres(plan, low, high):
    """As many Via2 as the rail holds, in the middle of its height."""
    rule = plan.kit.rule
    pitch = plan.via2 + rule("Vn_b")
    count = max(1, int((high - low - 2 * rule("Vn_c") + rule("Vn_b")) // pitch))
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [plan.kit.down(first + index * pitch) for index in range(count)]


def strap_to_rail(cell, plan, net, strap, rail):
    """A Via1 in the middle of the rail over the tie, with the tie's strap grown to hold it."""
    kit, rule = plan.kit, plan.kit.rule
    half = plan.via1 / 2
    centre_x, centre_y = kit.down((strap.left + strap.right) / 2), kit.down((rail[0] + rail[1]) / 2)
    cell.box("Via1", centre_x - half, centre_y - half, centre_x + half, centre_y + half)
    reach = half + rule("V1_c1")
    cell.wire(net, "Metal1", min(strap.left, centre_x - half - rule("V1_c")), min(strap.bottom, centre_y - reach),
              max(strap.right, centre_x + half + rule("V1_c")), max(strap.top, centre_y + reach))
