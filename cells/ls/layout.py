# Source inductor ls

import argparse

from emmcoil.draw import inductor

TURNS = 2
WIDTH = 24.0
SPACE = 3.0
INNER = 100.0
STRAP = True
RING = {"distance": 10.0, "width": 1.0, "gap": 2.0}


def build(build_dir="build", name="ls"):
    return inductor.build(build_dir, name, TURNS, WIDTH, SPACE, INNER, STRAP, RING)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the source inductor ls")
    parser.add_argument("--build", default="build")
    build(parser.parse_args().build)
