"""Magic in batch: GDS and LEF for the library, DRC listings and extraction for drawing.

The DRC listing and extraction here are design aids; sign-off judges DRC and LVS.
"""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from ratehalfclock import ROOT

BEGIN = "@@RHC-BEGIN@@"
END = "@@RHC-END@@"
TIMEOUT_S = 300


class MagicError(RuntimeError):
    pass


def rcfile():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic start-up file at {path}")
    return path


def run(script, workdir, magic="magic"):
    """Runs a Tcl script in batch Magic and returns what it printed between the markers."""
    exe = shutil.which(magic)
    if exe is None:
        raise MagicError(f"Magic ({magic}) is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    body = f'puts "{BEGIN}"\n{script}\nputs "{END}"\nquit -noprompt\n'
    tcl = workdir / "job.tcl"
    tcl.write_text(body)
    try:
        done = subprocess.run(
            [exe, "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(tcl)],
            cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT_S,
            stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as err:
        raise MagicError(f"Magic did not finish within {TIMEOUT_S} s") from err
    lines = between_markers(done.stdout, done.returncode, done.stderr)
    if done.returncode != 0:
        raise MagicError(f"Magic exited with {done.returncode}: {done.stderr[-800:]}")
    return lines


def between_markers(stdout, returncode=0, stderr=""):
    if BEGIN not in stdout or END not in stdout:
        raise MagicError(f"Magic stopped before the end of its script (exit {returncode}): "
                         f"{(stderr or stdout)[-800:]}")
    body = stdout.split(BEGIN, 1)[1].split(END, 1)[0]
    return body.strip("\n").splitlines()


def load_lines(mag):
    mag = Path(mag).resolve()
    return f"addpath {mag.parent}\nload {mag.stem} -silent\nselect top cell\n"


def write_views(mag, gds, lef, workdir):
    gds, lef = Path(gds).resolve(), Path(lef).resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)
    script = load_lines(mag) + (
        f"gds write {gds}\n"
        f"lef write {lef}\n"
        f'puts "written"\n')
    lines = run(script, workdir)
    if "written" not in lines or not gds.is_file() or not lef.is_file():
        raise MagicError(f"Magic wrote no GDS or LEF for {mag}: {lines[-5:]}")
    return gds, lef


def parse_drc(lines):
    """Reads 'RULE<tab>count' rows printed by the DRC script."""
    found = {}
    seen_total = None
    for line in lines:
        if line.startswith("total\t"):
            count = line.split("\t", 1)[1].strip()
            if not count.isdigit():
                raise MagicError(f"unreadable DRC total: {line!r}")
            seen_total = int(count)
            continue
        if "\t" not in line:
            continue
        rule, count = line.rsplit("\t", 1)
        if not count.strip().isdigit():
            raise MagicError(f"unreadable DRC row: {line!r}")
        found[rule] = int(count)
    if seen_total is None:
        raise MagicError("DRC listing has no total row")
    if seen_total != sum(found.values()):
        raise MagicError(f"DRC listing counts {sum(found.values())} boxes, total says {seen_total}")
    return found


DRC_SCRIPT = """drc style drc(full)
drc euclidean on
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    puts "$why\\t[llength $boxes]"
    incr total [llength $boxes]
}
puts "total\\t$total"
"""


def drc(mag, workdir):
    return parse_drc(run(load_lines(mag) + DRC_SCRIPT, workdir))


def extract(mag, workdir):
    workdir = Path(workdir).resolve()
    name = Path(mag).stem
    script = load_lines(mag) + (
        f"extract path {workdir}\nextract all\n"
        f"ext2spice lvs\next2spice -p {workdir} -o {workdir / (name + '.spice')}\n"
        f'puts "extracted"\n')
    lines = run(script, workdir)
    out = workdir / f"{name}.spice"
    if "extracted" not in lines or not out.is_file():
        raise MagicError(f"Magic wrote no extraction for {name}")
    return out.read_text()


def scratch(prefix):
    base = ROOT / "build" / "magic"
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=prefix, dir=base))


def read_back(mag, workdir):
    """Loads a .mag in Magic and returns its LEF properties and port labels as Magic sees them."""
    keys = ("FIXED_BBOX", "LEFclass", "LEFsite", "LEFsymmetry")
    limit = 10000
    script = load_lines(mag) + (
        f"foreach key {{{' '.join(keys)}}} {{\n"
        '    puts "property\\t$key\\t[property $key]"\n'
        "}\n"
        "set index [port first]\n"
        "set count 0\n"
        f'while {{$index ne "" && $index >= 0 && $count < {limit}}} {{\n'
        '    puts "port\\t$index\\t[port $index name]\\t[port $index class]\\t[port $index use]"\n'
        "    set index [port $index next]\n"
        "    incr count\n"
        "}\n"
        'puts "ports\\t$count"\n')
    lines = run(script, workdir)

    # every line between the markers is ours
    properties = {}
    ports = []
    count = None
    for line in lines:
        fields = line.split("\t")
        if fields[0] == "property" and len(fields) == 3 and fields[1] in keys:
            if fields[1] in properties:
                raise MagicError(f"{mag}: property {fields[1]} read twice")
            properties[fields[1]] = fields[2]
        elif fields[0] == "port" and len(fields) == 5 and fields[1].isdigit() and all(fields[2:]):
            ports.append((int(fields[1]), fields[2], fields[3], fields[4]))
        elif fields[0] == "ports" and len(fields) == 2 and fields[1].isdigit() and count is None:
            count = int(fields[1])
        else:
            raise MagicError(f"{mag}: unreadable read-back line {line!r}")

    for key in keys:
        if not properties.get(key):
            raise MagicError(f"{mag}: Magic finds no {key} property")
    if count is None:
        raise MagicError(f"{mag}: read-back has no port count")
    if count >= limit:
        raise MagicError(f"{mag}: port list did not end within {limit} ports")
    if count != len(ports):
        raise MagicError(f"{mag}: read-back lists {len(ports)} ports, count says {count}")
    indices = [port[0] for port in ports]
    if len(set(indices)) != len(indices):
        raise MagicError(f"{mag}: port index given twice in {indices}")
    return {"properties": properties, "ports": sorted(ports)}
