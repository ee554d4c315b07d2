"""The run setting of the lane's benches: corner, supply, models, netlists, run folder and the head of every deck."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model import ladder  # noqa: E402

CELLS = ("mt_term mt_ctle mt_gca mt_summer mt_tapdac6 mt_tapdac5 mt_strongarm mt_srlatch mt_hold "
         "mt_deser mt_clkdiv mt_clkbuf mt_bias").split()


class Setting:
    def __init__(self, args):
        folder = os.environ.get("SIGNOFF_DIR") or getattr(args, "folder", None) or ROOT / "build" / "lane" / args.corner
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.behavioural = [name for name in (args.behavioural or "").split(",") if name]
        self.reuse = getattr(args, "reuse", False)
        if os.environ.get("SIGNOFF_HEADER"):
            if self.behavioural:
                sys.exit("lane.py: behavioural views are for design runs, never under the sign-off command")
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.corner, self.vdd = args.corner, 1.8
            if args.corner != "tt":
                sys.exit("lane.py: a run outside the sign-off command is at tt only; use signoff sim for other corners")
            self.header = self.folder / "header.spice"
            self.header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                                   ".temp 27\n.param vdd=1.8\n.option seed=1\n")
            self.netlist = self.folder / "cells.spice"
            parts = []
            for cell in (cell for cell in CELLS if cell not in self.behavioural):
                path = ROOT / "build" / "netlist" / f"{cell}.spice"
                if not path.exists():
                    sys.exit(f"lane.py: no netlist {path}; run make netlist")
                parts.append(path.read_text())
            parts += [(ROOT / "behav" / f"{cell}.spice").read_text() for cell in self.behavioural]
            self.netlist.write_text("\n".join(parts))
            # ngspice as the sign-off command starts it, in its HSPICE-compatible mode: a tt design run without it
            # put XP - XN 4 % above the sign-off run's on the same deck
            (self.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        for path in (self.header, self.netlist):
            if not path.exists():
                sys.exit(f"lane.py: missing {path}")
        self.levels = self._levels()
        self.channel = self.folder / "channel.spice"
        self.channel.write_text(ladder.library())

    def _levels(self):
        """mt_path and mt_lane, with behavioural views swapped in by name where asked."""
        text = {}
        for level in ("mt_path", "mt_lane"):
            body = (ROOT / "spice" / f"{level}.spice").read_text()
            for cell in self.behavioural:
                if cell not in CELLS:
                    sys.exit(f"lane.py: {cell} is no leaf cell")
                body = re.sub(rf"(?m)(\s){cell}\s*$", rf"\1{cell}_beh", body)
            path = self.folder / f"{level}.spice"
            path.write_text(body)
            text[level] = path
        return text

    def head(self, title):
        lines = [title, f'.include "{self.header}"', f'.include "{self.netlist}"',
                 f'.include "{self.levels["mt_path"]}"', f'.include "{self.levels["mt_lane"]}"',
                 f'.include "{self.channel}"', f".param vdd={self.vdd}"]
        if self.behavioural:
            lines[0] += " (behavioural: " + ", ".join(self.behavioural) + ")"
        return lines

    def cell(self, name):
        return f"{name}_beh" if name in self.behavioural else name


def codes_with(front_end, taps, trims=16, **pins):
    """Pin codes from the front-end codes and the model's tap codes (cpre c1 c2 c3 s2 s3)."""
    codes = dict(front_end)
    codes.update({"PRE": taps.get("cpre", 0), "C1": taps.get("c1", 0), "C2": taps.get("c2", 0),
                  "C3": taps.get("c3", 0), "S2": taps.get("s2", 0), "S3": taps.get("s3", 0)})
    for name in ("TME", "TEE", "TMO", "TEO"):
        codes[name] = trims
    codes.update(pins)
    return codes


def show(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"    ({note})" if note else ""))
