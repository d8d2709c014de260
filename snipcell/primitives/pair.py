from ..geometry import Canvas

SHARES = ("source", "drain")


def mirrored_pair(device, share="source", name=None):
    """Two copies of a mos() device mirrored about one shared diffusion, such as a common source.

    share names the shared end diffusion: source is the device's first (left) one, drain its last.
    The shared contact lies at x = 0. Pins: S (shared), and A.* for the left copy, B.* for the right.
    """
    if share not in SHARES:
        raise ValueError(f"share is source or drain, not {share!r}")
    shape = getattr(device, "device", None)
    if shape is None:
        raise ValueError("mirrored_pair takes a device drawn by mos()")
    ends = len(shape.contacts) - 1
    index = 0 if share == "source" else ends
    shared = shape.contacts[index]
    canvas = Canvas(name or f"{device.cell.name}_pair_{share}", device.tech)
    as_drawn = canvas.place(device, -shared)
    mirrored = canvas.place(device, shared, mirror_x=True)
    left, right = (mirrored, as_drawn) if share == "source" else (as_drawn, mirrored)

    canvas.pins["S"] = as_drawn[f"SD{index}"]
    for prefix, pins in (("A", left), ("B", right)):
        for pin, shapes in pins.items():
            if pin != f"SD{index}":
                canvas.pins[f"{prefix}.{pin}"] = shapes
    return canvas
