import sys

DIFFUSION = 0.29


def junctions(width, fingers):
    finger = width / fingers
    if fingers == 1:
        area, perimeter = DIFFUSION * finger, 2 * (finger + DIFFUSION)
        return area, area, perimeter, perimeter

    # Drains take the inner strips, shared by two fingers, and sources the two outer ones.
    drain_strips = (fingers + 1) // 2
    source_inner = fingers - drain_strips - 1
    drain_area = drain_strips * DIFFUSION * finger
    drain_perimeter = drain_strips * 2 * DIFFUSION
    source_area = (source_inner + 2) * DIFFUSION * finger
    source_perimeter = source_inner * 2 * DIFFUSION + 2 * (finger + 2 * DIFFUSION)
    return drain_area, source_area, drain_perimeter, source_perimeter


if __name__ == "__main__":
    width, fingers = float(sys.argv[1]), int(sys.argv[2])
    drain_area, source_area, drain_perimeter, source_perimeter = junctions(width, fingers)
    print(f"w={width:g} nf={fingers} ad={drain_area:.4g} as={source_area:.4g} pd={drain_perimeter:.4g} ps={source_perimeter:.4g}")
