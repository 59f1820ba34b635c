"""Command line: python -m link_muller build|png ..."""
import argparse
import os
import sys

from .errors import LinkMullerError


def main(argv=None):
    ap = argparse.ArgumentParser(prog="link_muller")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="write every cell's GDS and CDL")
    b.add_argument("--out", default="build/lib")
    b.add_argument("cells", nargs="*", help="cell names (default: all)")
    b.add_argument("--no-liberty", action="store_true", help="skip characterisation")
    b.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    p = sub.add_parser("png", help="PNG of each cell's layout from the build")
    p.add_argument("--out", default="build/lib")
    p.add_argument("cells", nargs="*")
    sub.add_parser("list", help="list the library's cells")
    bk = sub.add_parser("block", help="lm_block through ORFS and every check; writes reports/block.md")
    bk.add_argument("--lib", default="build/lib")
    bk.add_argument("--work", default="build/block")
    bk.add_argument("--out", default="reports/block.md")
    ad = sub.add_parser("adder", help="the dual-rail adder proof, ours vs kit only; writes reports/adder.md")
    ad.add_argument("--bits", type=int, default=8, help="8 (lm_adder8) or 32 (lm_adder32)")
    ad.add_argument("--lib", default="build/lib")
    ad.add_argument("--work", default=None, help="default build/adder<bits>")
    ad.add_argument("--out", default=None, help="default reports/adder.md (8 bits), reports/adder32.md")
    rp = sub.add_parser("report", help="write reports/characterisation.md")
    rp.add_argument("--out", default="reports/characterisation.md")
    rp.add_argument("--work", default="build/report")
    bn = sub.add_parser("bench", help="characterisation cost of the whole build: core-seconds per table point")
    bn.add_argument("cells", nargs="*", help="default: every cell")
    bn.add_argument("--corners", nargs="+", default=None, help="default: every corner the library ships")
    bn.add_argument("--work", default="build/bench")
    bn.add_argument("--jobs", type=int, default=None)
    bn.add_argument("--out", default="reports/bench.md")
    tm = sub.add_parser("times", help="wall time of make and make test in a clean clone; writes reports/times.md")
    tm.add_argument("cores", nargs="+", type=int, help="core counts, e.g. 8 2")
    tm.add_argument("--work", default="build/times")
    tm.add_argument("--out", default="reports/times.md")
    au = sub.add_parser("audit", help="the Liberty audit by an independent bench; writes reports/audit.md")
    au.add_argument("--lib", default="library", help="the Liberty files (default: the committed ones)")
    au.add_argument("--work", default="build/audit")
    au.add_argument("--out", default="reports/audit.md")
    au.add_argument("--jobs", type=int, default=None)
    sub.add_parser("unmet", help="print unmet.toml: figures not met, cells and flows not built, faults not caught")
    rl = sub.add_parser("release", help="link_muller-<version>.tar.gz, refused while unmet.toml holds a row")
    rl.add_argument("--out", default="build/release")
    v = sub.add_parser("vectors", help="write the extracted-vs-model input sequences to tests/cases/")
    v.add_argument("--out", default="tests/cases")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "build":
            from . import library
            library.build(args.out, args.cells or None, characterise=not args.no_liberty, jobs=args.jobs)
        elif args.cmd == "png":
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
        elif args.cmd == "vectors":
            from . import cells
            from .checks import sim_model
            for n in cells.names():
                c = cells.get(n)
                path = os.path.join(args.out, f"{n}.vec")
                seq = sim_model.make_sequence(c)
                sim_model.write_sequence(c, seq, path)
                print(f"{n:14s} vectors      {len(seq)} steps -> {path}")
        elif args.cmd == "report":
            from . import report
            report.make(args.out, args.work)
        elif args.cmd == "block":
            import shutil
            from .flows import block
            shutil.rmtree(args.work, ignore_errors=True)     # ORFS resumes stale runs: start clean
            out = block.run(args.work, args.lib)
            block.report(out, args.out)
            print(f"{'report':14s} {args.out}")
            bad = out["route_violations"] or out["drc"] or not out["lvs"][0] or not out["gls"][0]
            if bad:
                print("link_muller: error: the block has failing checks; see the report", file=sys.stderr)
                return 1
        elif args.cmd == "adder":
            import shutil
            from .flows import adder
            adder.top(args.bits)
            work = args.work or f"build/adder{args.bits}"
            path = args.out or ("reports/adder.md" if args.bits == 8 else f"reports/adder{args.bits}.md")
            shutil.rmtree(work, ignore_errors=True)          # ORFS resumes stale runs: start clean
            out = adder.run(work, args.lib, args.bits)
            adder.report(out, path)
            print(f"{'report':18s} {path}")
            bad = [f"{v} {what}" for v in adder.VARIANTS for what, ok in
                   (("RTL test bench", out["rtl"][v]["passed"]), ("gate-level test bench", out[v]["gls"]["passed"]),
                    ("routing", out[v]["route_violations"] == 0)) if not ok]
            if bad:
                print("link_muller: error: failing: " + ", ".join(bad) + "; see the report", file=sys.stderr)
                return 1
        elif args.cmd == "bench":
            from . import benchmark
            from .views import liberty
            corners = args.corners or list(liberty.CORNERS)
            for c in corners:
                if c not in liberty.CORNERS:
                    raise LinkMullerError(f"unknown corner {c!r}; the library's: {', '.join(liberty.CORNERS)}")
            from . import cells
            benchmark.bench(args.cells or cells.names(), corners, args.work, args.out, args.jobs)
        elif args.cmd == "times":
            from . import benchmark
            benchmark.times(args.cores, args.work, args.out)
        elif args.cmd == "release":
            from . import release
            release.release(args.out)
        elif args.cmd == "audit":
            import shutil
            from . import cells, library
            from .checks import audit, audit_check
            shutil.rmtree(args.work, ignore_errors=True)
            for n in cells.names():         # the layouts afresh (a second): the Liberty is the committed one
                library.build_cell(n, os.path.join(args.work, "lib"))
            res = audit.run(cells.names(), list(library.LIB_CORNERS), os.path.join(args.work, "lib", "gds"),
                            args.lib, args.work, args.jobs)
            rows = audit_check.all_rows(res, args.lib, open("reports/characterisation.md").read())
            audit_check.write_report(res, rows, args.out, list(library.LIB_CORNERS))
            print(f"{'report':14s} {args.out}")
        elif args.cmd == "unmet":
            from . import unmet
            print(unmet.table(unmet.load()))
        elif args.cmd == "list":
            from . import cells
            print("\n".join(cells.names()))
    except LinkMullerError as e:
        print(f"link_muller: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
