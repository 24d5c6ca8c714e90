"""Guard ring"""

TYPES = {"ptap": ("mvpsd", "mvpsc"), "nwell": ("mvnsd", "mvnsc")}
NWELL_MARGIN = 400
CONTACT_WIDTH = 170
CONTACT_END_GAP = 300


def draw(script, ring, hole, rungs=()):
    diffusion, contact = TYPES[ring["kind"]]
    width = round(ring["width"] * 1000)
    x1, y1, x2, y2 = hole
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    ox1, oy1, ox2, oy2 = outer
    half = CONTACT_WIDTH // 2

    # Paint tap, li and met1 around the hole and across it at each rung
    script.comment(f"{ring['kind']} guard ring")
    sides = [
        (ox1, oy1, ox2, y1),
        (ox1, y2, ox2, oy2),
        (ox1, y1, x1, y2),
        (x2, y1, ox2, y2),
        *[(x1, low, x2, high) for low, high in rungs],
    ]
    for side in sides:
        for layer in (diffusion, "locali", "metal1"):
            script.rect(layer, side)

    # Stack licon and mcon strips along each side
    left_mid, right_mid = middle(ox1, x1), middle(x2, ox2)
    strips = [
        (x1, middle(oy1, y1) - half, x2, middle(oy1, y1) + half),
        (x1, middle(y2, oy2) - half, x2, middle(y2, oy2) + half),
        (left_mid - half, y1 + CONTACT_END_GAP, left_mid + half, y2 - CONTACT_END_GAP),
        (right_mid - half, y1 + CONTACT_END_GAP, right_mid + half, y2 - CONTACT_END_GAP),
        *[(x1 + CONTACT_END_GAP, middle(low, high) - half, x2 - CONTACT_END_GAP, middle(low, high) + half)
          for low, high in rungs],
    ]
    for strip in strips:
        script.rect(contact, strip)
        script.rect("viali", strip)

    # Cover the n-tap ring and everything inside it with one n-well
    if ring["kind"] == "nwell":
        script.rect("nwell", (ox1 - NWELL_MARGIN, oy1 - NWELL_MARGIN, ox2 + NWELL_MARGIN, oy2 + NWELL_MARGIN))
    return outer


def middle(low, high):
    return (low + high) // 10 * 5
