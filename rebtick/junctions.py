"""Junction areas and perimeters of a MOSFET, by the kit's own finger rule."""

END_UM = 0.34
SHARED_UM = 0.38


def junctions(width_um, fingers):
    """Return (as, ad, ps, pd) in um2 and um for a device of total width and finger count.

    Odd finger counts split the diffusions evenly; even counts put the drain on the
    shared inner strips, as the kit's model card does when as is left at zero.
    """
    if width_um <= 0 or fingers < 1:
        raise ValueError(f"bad device: w={width_um} ng={fingers}")
    finger = width_um / fingers
    half = (fingers - 1) / 2
    if fingers % 2:
        area = finger * (END_UM + half * SHARED_UM)
        perimeter = 2 * (finger * (half + 1) + END_UM + half * SHARED_UM)
        return area, area, perimeter, perimeter
    inner = max(fingers - 2, 0) / 2
    area_s = finger * (2 * END_UM + inner * SHARED_UM)
    area_d = finger * SHARED_UM / 2 * fingers
    per_s = 2 * (finger * (2 + inner) + 2 * END_UM + inner * SHARED_UM)
    per_d = (finger + SHARED_UM) * fingers
    return area_s, area_d, per_s, per_d
