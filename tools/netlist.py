#!/usr/bin/env python3
"""Netlist one xschem leaf cell for ngspice, as build/netlist/CELL.spice."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def template_parameters(symbol):
    """Defaults that a parametric cell's symbol gives, such as l=1n for a coil."""
    if not symbol.exists():
        return ""
    match = re.search(r'template="([^"]*)"', symbol.read_text())
    words = match[1].split() if match else []
    return " ".join(word for word in words if "=" in word and not word.startswith("name="))


def netlist(cell, out):
    home = ROOT / "build" / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
               "-o", str(out), str(ROOT / "xschem" / f"{cell}.sch")]
    done = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=120)
    target = out / f"{cell}.spice"
    if done.returncode != 0 or not target.exists():
        sys.exit(f"xschem failed on {cell}: {done.stderr.strip()}")

    # xschem leaves the top cell's defaults off its .subckt line
    text = target.read_text()
    if not re.search(rf"(?m)^\.subckt {cell}\b", text):
        sys.exit(f"{target}: no .subckt {cell}")
    extra = template_parameters(ROOT / "xschem" / f"{cell}.sym")
    if extra:
        text = re.sub(rf"(?m)^(\.subckt {cell}\b.*?)\s*$", rf"\1 {extra}", text, count=1)
    text = re.sub(r"(?m)^\*\* s[cy][hm]_path: .*\n", "", text)

    # each leaf carries only its own .subckt, so that a child defined twice can't go stale
    own = re.search(rf"(?ms)^\.subckt {cell}\b.*?^\.ends\b[^\n]*\n?", text)
    target.write_text(own[0])


if __name__ == "__main__":
    for name in sys.argv[1:]:
        netlist(name, ROOT / "build" / "netlist")
