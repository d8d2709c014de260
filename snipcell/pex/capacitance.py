import collections

import klayout.db as db

from .stack import EPSILON_0

# Sakurai and Tamaru, "Simple formulas for two- and three-dimensional capacitances", IEEE Trans. Electron Devices
# ED-30 (1983): the fringe of one edge is half the 2.80 (t/h)^0.222 term of a line over a plane, and two lines at
# spacing s couple by 0.83 (t/h) - 0.07 (t/h)^0.222 times (s/h)^-1.34. The 0.03 (w/h) term of the coupling is left out.
FRINGE = 1.40
FRINGE_POWER = 0.222
COUPLING = (0.83, 0.07)
COUPLING_POWER = -1.34


def fringe(permittivity, thickness, height):
    """aF per um of one edge, to a plane HEIGHT below or above it."""
    return permittivity * EPSILON_0 * FRINGE * (thickness / height) ** FRINGE_POWER


def coupling(permittivity, thickness, height, space):
    """aF per um of facing length between two lines of one layer, SPACE apart, HEIGHT over the plane."""
    ratio = thickness / height
    return permittivity * EPSILON_0 * (COUPLING[0] * ratio - COUPLING[1] * ratio ** FRINGE_POWER) * (space / height) ** COUPLING_POWER


class Geometry:
    """The conductors of one extraction in database units: each layer's shapes by net, whole and inside the window."""

    def __init__(self, stack, dbu, nets, window, wells, substrate, excluded=None):
        self.stack = stack
        self.dbu = dbu
        self.nets = nets  # {layer: {net: Region}}, the whole drawing
        self.window = window  # Region, or None for all of it
        self.wells = wells  # {net: Region} of the n-well
        self.substrate = substrate  # the net of the substrate outside the wells
        self.excluded = excluded or {}  # {layer: Region} that carries no wiring capacitance (the gates)
        self.whole = {layer: _union(by_net.values()) for layer, by_net in nets.items()}
        self.layers = sorted(nets, key=lambda name: stack.conductor(name).bottom)

    def own(self, layer, net):
        shapes = self.nets[layer][net]
        if layer in self.excluded:
            shapes = shapes - self.excluded[layer]
        return shapes & self.window if self.window is not None else shapes

    def area(self, region):
        return region.area() * self.dbu ** 2


def capacitances(geometry):
    """{(net, net): aF} of every wiring layer that is not a diffusion: plate and fringe above and below, coupling beside."""
    found = collections.Counter()
    stack = geometry.stack
    for layer in geometry.layers:
        conductor = stack.conductor(layer)
        if conductor.kind == "DIFFUSION":
            continue
        below = [name for name in reversed(geometry.layers) if stack.conductor(name).top <= conductor.bottom]
        above = [name for name in geometry.layers if stack.conductor(name).bottom >= conductor.top]
        width = round(conductor.bottom / geometry.dbu)
        outer = geometry.whole[layer].edges()
        for net in geometry.nets[layer]:
            shapes = geometry.own(layer, net)
            if shapes.is_empty():
                continue

            # PLATE, down to the nearest conductor
            rest = shapes.dup()
            for name in below:
                for other, region in geometry.nets[name].items():
                    found[_pair(net, other)] += geometry.area(rest & region) * stack.plate(stack.conductor(name).top, conductor.bottom)
                rest -= geometry.whole[name]
            found.update(_to_substrate(geometry, net, rest, stack.plate(0.0, conductor.bottom)))

            # FRINGE, from the outer edges into a strip as wide as the height over the silicon
            edges = (shapes.edges() & outer)
            if geometry.window is not None:
                edges = edges.inside_part(geometry.window)
            # Only the part of the strip in sight of the edge counts, so a neighbour on the layer shades what lies beyond it.
            strip = (edges.extended_out(width) - geometry.whole[layer]).interacting(shapes.sized(1))
            scale = 1.0 / (width * geometry.dbu)
            for names, downward in ((below, True), (above, False)):
                rest = strip.dup()
                for name in names:
                    other_layer = stack.conductor(name)
                    low, high = (other_layer.top, conductor.bottom) if downward else (conductor.top, other_layer.bottom)
                    per_um = fringe(stack.permittivity(low, high), conductor.thickness, high - low)
                    for other, region in geometry.nets[name].items():
                        found[_pair(net, other)] += geometry.area(rest & region) * scale * per_um
                    rest -= geometry.whole[name]
                if downward:
                    per_um = fringe(stack.permittivity(0.0, conductor.bottom), conductor.thickness, conductor.bottom)
                    found.update(_to_substrate(geometry, net, rest, scale * per_um))

            # COUPLING BESIDE, half from each side so that a neighbour outside the window keeps its own share
            permittivity = stack.permittivity(0.0, conductor.bottom)
            for other, region in geometry.nets[layer].items():
                if other == net:
                    continue
                shield = geometry.whole[layer] - geometry.nets[layer][net] - region
                for pair in shapes.separation_check(region, width, False, db.Metrics.Projection).each():
                    length = (pair.first.length() + pair.second.length()) / 2 * geometry.dbu
                    space = pair.distance() * geometry.dbu
                    if length <= 0 or space <= 0:
                        continue
                    spanned = db.Region(pair.polygon(0))
                    free = 1.0 - geometry.area(spanned & shield) / max(geometry.area(spanned), 1e-12)
                    found[_pair(net, other)] += free * length * coupling(permittivity, conductor.thickness, conductor.bottom, space) / 2
    return {pair: value for pair, value in found.items() if pair[0] != pair[1] and value > 0}


def _to_substrate(geometry, net, region, per_area):
    found = collections.Counter()
    rest = region
    for well, shapes in geometry.wells.items():
        found[_pair(net, well)] += geometry.area(rest & shapes) * per_area
        rest = rest - shapes
    found[_pair(net, geometry.substrate)] += geometry.area(rest) * per_area
    return found


def _pair(first, second):
    return tuple(sorted((first, second)))


def _union(regions):
    whole = db.Region()
    for region in regions:
        whole += region
    return whole.merged()
