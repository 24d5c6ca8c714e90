"""Guard ring"""

TYPES = {"ptap": ("mvpsd", "mvpsc")}
CONTACT_WIDTH = 170
CONTACT_END_GAP = 300


def draw(script, ring, hole):
    diffusion, contact = TYPES[ring["kind"]]
    width = round(ring["width"] * 1000)
    x1, y1, x2, y2 = hole
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    ox1, oy1, ox2, oy2 = outer
    sides = [
        (ox1, oy1, ox2, y1),
        (ox1, y2, ox2, oy2),
        (ox1, y1, x1, y2),
        (x2, y1, ox2, y2),
    ]

    # Paint tap, li and met1 around the hole
    script.comment(f"{ring['kind']} guard ring")
    for side in sides:
        for layer in (diffusion, "locali", "metal1"):
            script.rect(layer, side)

    # Stack licon and mcon strips along each side
    half = CONTACT_WIDTH // 2
    bottom_mid, top_mid = middle(oy1, y1), middle(y2, oy2)
    left_mid, right_mid = middle(ox1, x1), middle(x2, ox2)
    strips = [
        (x1, bottom_mid - half, x2, bottom_mid + half),
        (x1, top_mid - half, x2, top_mid + half),
        (left_mid - half, y1 + CONTACT_END_GAP, left_mid + half, y2 - CONTACT_END_GAP),
        (right_mid - half, y1 + CONTACT_END_GAP, right_mid + half, y2 - CONTACT_END_GAP),
    ]
    for strip in strips:
        script.rect(contact, strip)
        script.rect("viali", strip)
    return outer


def middle(low, high):
    return (low + high) // 10 * 5
