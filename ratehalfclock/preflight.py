"""Stops a make target early, in one line, when a tool or kit folder it needs is missing.

Runs on the system's python3 before the venv exists, so it uses the standard library only:
python3 ratehalfclock/preflight.py [--tools ...].
"""

import os
import shutil
import sys
from pathlib import Path

TOOLS = ("magic", "netgen", "klayout", "ngspice", "sta", "openroad", "yosys", "iverilog", "signoff")
KIT = "sky130A"
PYTHON = (3, 11)


class PreflightError(RuntimeError):
    pass


def check(environ=None, tools=TOOLS, which=shutil.which, version=sys.version_info):
    """Raises PreflightError naming the first missing item; returns the kit folder otherwise."""
    environ = os.environ if environ is None else environ

    # the interpreter that makes the venv
    if tuple(version[:2]) != PYTHON:
        raise PreflightError(f"python3 is {version[0]}.{version[1]}, the project needs "
                             f"{PYTHON[0]}.{PYTHON[1]} (make BASE_PYTHON=python{PYTHON[0]}.{PYTHON[1]})")

    # the process kit
    pdk_root = environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise PreflightError(f"PDK_ROOT is not set: it must name the folder that holds {KIT} "
                             "(a standard install has /opt/pdk)")
    kit = Path(pdk_root) / KIT
    if not (kit / "libs.tech").is_dir():
        raise PreflightError(f"PDK_ROOT={pdk_root} holds no {KIT}/libs.tech")

    # the flow
    flow_home = environ.get("FLOW_HOME", "")
    if not flow_home:
        raise PreflightError("FLOW_HOME is not set: it must name the flow folder of "
                             "OpenROAD-flow-scripts (a standard install has /opt/orfs/flow)")
    if not (Path(flow_home) / "Makefile").is_file():
        raise PreflightError(f"FLOW_HOME={flow_home} holds no flow Makefile")

    # tools on PATH
    missing = [tool for tool in tools if which(tool) is None]
    if missing:
        raise PreflightError(f"not on PATH: {' '.join(missing)}")
    return kit


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    tools = TOOLS
    if argv[:1] == ["--tools"]:
        tools = tuple(argv[1:])
    elif argv:
        print("usage: preflight.py [--tools TOOL ...]", file=sys.stderr)
        return 2
    try:
        check(tools=tools)
    except PreflightError as error:
        print(error)
        return 1
    print("ready")
    return 0


if __name__ == "__main__":
    sys.exit(main())
