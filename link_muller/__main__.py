"""Command line: python -m link_muller build|png ..."""
import argparse
import sys

from .errors import LinkMullerError


def main(argv=None):
    ap = argparse.ArgumentParser(prog="link_muller")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="write every cell's GDS and CDL")
    b.add_argument("--out", default="build/lib")
    b.add_argument("cells", nargs="*", help="cell names (default: all)")
    p = sub.add_parser("png", help="PNG of each cell's layout from the build")
    p.add_argument("--out", default="build/lib")
    p.add_argument("cells", nargs="*")
    sub.add_parser("list", help="list the library's cells")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "build":
            from . import library
            library.build(args.out, args.cells or None)
        elif args.cmd == "png":
            import os
            from . import cells, render
            for n in args.cells or cells.names():
                cells.get(n)
                gds = os.path.join(args.out, "gds", f"{n}.gds")
                if not os.path.exists(gds):
                    raise LinkMullerError(f"{gds} missing: run `make` first")
                out = os.path.join(args.out, "png", f"{n}.png")
                os.makedirs(os.path.dirname(out), exist_ok=True)
                render.png(gds, n, out)
                print(f"{n:12s} png    {out}")
        elif args.cmd == "list":
            from . import cells
            print("\n".join(cells.names()))
    except LinkMullerError as e:
        print(f"link_muller: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
