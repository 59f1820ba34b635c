"""make release: link_muller-<version>.tar.gz, everything a user needs beside
the kit, refused while the list of figures not yet met holds a row.

Contents (under link_muller-<version>/):
  gds/link_muller.gds, cdl/link_muller.cdl     layout and schematic of every cell
  lef/link_muller.lef                          abstract
  lib/link_muller_<corner>.lib                 Liberty at every corner
  verilog/link_muller.v, link_muller_blackbox.v
  klayout/link_muller/                         the PCell library (register_library())
  USAGE.md                                     the README's usage section
  reports/*.md
  SHA256SUMS                                   of every file above
The archive regenerates byte for byte from the same commit: files in sorted
order, owner 0, mode 644/755, every time stamp the commit's, GDS written
without time stamps, gzip without name or time.
"""
import gzip
import hashlib
import io
import os
import re
import shutil
import subprocess
import tarfile

from . import __version__, library, unmet
from .errors import LinkMullerError
from .views.liberty import file_name

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PCELL_MODULES = ("__init__.py", "errors.py", "technology.py", "pcells.py")


def refusal(rows):
    """The one-line reason a release is refused, or None."""
    if not rows:
        return None
    return f"release refused: unmet.toml holds {len(rows)} rows: " + "; ".join(r["name"] for r in rows)


def commit_time():
    out = subprocess.run(["git", "log", "-1", "--format=%ct"], cwd=ROOT, capture_output=True, text=True)
    if out.returncode != 0 or not out.stdout.strip():
        raise LinkMullerError("no git commit to date the release by")
    return int(out.stdout.strip())


def usage_section(readme):
    """The README's section 'Using the library', up to the next '## '."""
    m = re.search(r"^## Using the library\n(.*?)(?=^## )", readme, re.S | re.M)
    if not m:
        raise LinkMullerError("README.md has no '## Using the library' section")
    return "# link-muller: using the library\n" + m.group(1)


def stage(dest, lib_dir=os.path.join(ROOT, "library")):
    """The release's files in dest/link_muller-<version>/; returns that folder."""
    top = os.path.join(dest, f"link_muller-{__version__}")
    shutil.rmtree(top, ignore_errors=True)
    for sub in ("gds", "cdl", "lef", "lib", "verilog", "klayout/link_muller", "reports"):
        os.makedirs(os.path.join(top, sub), exist_ok=True)
    built = os.path.join(dest, "build")
    library.build(built, characterise=False, log=lambda *_: None)
    shutil.copy(os.path.join(built, "link_muller.gds"), os.path.join(top, "gds"))
    shutil.copy(os.path.join(built, "link_muller.cdl"), os.path.join(top, "cdl"))
    shutil.copy(os.path.join(lib_dir, "link_muller.lef"), os.path.join(top, "lef"))
    for corner in library.LIB_CORNERS:
        shutil.copy(os.path.join(lib_dir, file_name(corner)), os.path.join(top, "lib"))
    for v in ("link_muller.v", "link_muller_blackbox.v"):
        shutil.copy(os.path.join(lib_dir, v), os.path.join(top, "verilog"))
    for m in PCELL_MODULES:
        shutil.copy(os.path.join(ROOT, "link_muller", m), os.path.join(top, "klayout", "link_muller"))
    for r in sorted(os.listdir(os.path.join(ROOT, "reports"))):
        if r.endswith(".md"):
            shutil.copy(os.path.join(ROOT, "reports", r), os.path.join(top, "reports"))
    with open(os.path.join(top, "USAGE.md"), "w") as f:
        f.write(usage_section(open(os.path.join(ROOT, "README.md")).read()))
    files = sorted(os.path.relpath(os.path.join(d, f), top) for d, _, fs in os.walk(top) for f in fs)
    with open(os.path.join(top, "SHA256SUMS"), "w") as f:
        for p in files:
            f.write(f"{hashlib.sha256(open(os.path.join(top, p), 'rb').read()).hexdigest()}  {p}\n")
    return top


def archive(top, out, mtime):
    """top as a .tar.gz that depends on nothing but the files' bytes and mtime."""
    base = os.path.basename(top)
    buf = io.BytesIO()
    with tarfile.open(fileobj=buf, mode="w", format=tarfile.PAX_FORMAT) as tar:
        entries = [""] + sorted(os.path.relpath(os.path.join(d, x), top)
                                for d, dirs, fs in os.walk(top) for x in dirs + fs)
        for rel in entries:
            path = os.path.join(top, rel)
            info = tar.gettarinfo(path, arcname=os.path.join(base, rel) if rel else base)
            info.uid = info.gid = 0
            info.uname = info.gname = ""
            info.mtime = mtime
            info.mode = 0o755 if info.isdir() else 0o644
            if info.isfile():
                with open(path, "rb") as f:
                    tar.addfile(info, f)
            else:
                tar.addfile(info)
    with open(out, "wb") as f:
        with gzip.GzipFile(filename="", mode="wb", fileobj=f, mtime=mtime) as gz:
            gz.write(buf.getvalue())
    return out


def release(dest, list_path=unmet.LIST, log=print):
    """Build dest/link_muller-<version>.tar.gz, or refuse (LinkMullerError)."""
    why = refusal(unmet.load(list_path))
    if why:
        raise LinkMullerError(why)
    os.makedirs(dest, exist_ok=True)
    top = stage(os.path.join(dest, "stage"))
    out = archive(top, os.path.join(dest, f"link_muller-{__version__}.tar.gz"), commit_time())
    log(f"{'release':14s} {out}")
    return out
