#!/usr/bin/env python3
# -------------------------------------------------------------------
# make_flow_cases.py  flow report cases from a finished SAR flow
# -------------------------------------------------------------------
# python3 tests/cases/flow/make_flow_cases.py REPORTS "WHERE THE REPORTS CAME FROM" [FOLDER]
# REPORTS is a flow's reports/sky130hd/sar/base (make flow, or the sar_flow bench's run folder).
# SOURCE.txt beside the cases records the command and the reports' origin.
# 6_finish.rpt keeps the finish report's worst-slack and report_checks min and max sections as
# the flow wrote them. The two DRC reports are the flow's own formats with violations planted
# here (two from the detailed router, one from KLayout), since a clean flow has none.
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
KEPT = ("finish report_worst_slack", "finish report_checks -path_delay min",
        "finish report_checks -path_delay max")
RULE = "=" * 74

ROUTER = """  violation type: Short
    srcs: net16 net18
    bbox = ( 31.05, 40.8 ) - ( 31.19, 40.94 ) on Layer met1
  violation type: Metal Spacing
    srcs: net3 _093_
    bbox = ( 22.4, 18.2 ) - ( 22.6, 18.3 ) on Layer met2
"""

KLAYOUT_ITEM = """  <item>
   <category>'m1.2'</category>
   <cell>sar</cell>
   <values>
    <value>edge-pair: (31.05,40.8;31.19,40.8)|(31.05,40.94;31.19,40.94)</value>
   </values>
  </item>
"""


def finish_excerpt(text: str) -> str:
    blocks = re.split(r"(?m)^=+\n", text)
    kept = {}
    for block in blocks:
        title = block.split("\n", 1)[0].strip()
        if title in KEPT:
            kept[title] = block
    missing = [t for t in KEPT if t not in kept]
    if missing:
        raise SystemExit(f"make_flow_cases: no section {missing} in the finish report")
    return "\n" + "".join(f"{RULE}\n{kept[t]}" for t in KEPT) + f"{RULE}\nfinish report_checks -unconstrained\n" + "-" * 74 + "\n"


def lyrdb_excerpt(text: str) -> str:
    head = re.search(r"(?s)^.*?<top-cell>sar</top-cell>\n", text)
    if not head:
        raise SystemExit("make_flow_cases: the KLayout report has no top cell sar")
    return (head.group(0)
            + " <categories>\n  <category>\n   <name>m1.2</name>\n  </category>\n </categories>\n"
            + " <cells>\n  <cell>\n   <name>sar</name>\n  </cell>\n </cells>\n"
            + " <items>\n" + KLAYOUT_ITEM + " </items>\n</report-database>\n")


def main(reports: Path, origin: str, out: Path) -> int:
    out.mkdir(parents=True, exist_ok=True)
    (out / "SOURCE.txt").write_text(
        "Written by tests/cases/flow/make_flow_cases.py from the SAR flow's reports of\n"
        f"{origin}.\n6_finish.rpt keeps the flow's sections as written; the two DRC reports "
        "carry violations planted by the generator.\n")
    (out / "6_finish.rpt").write_text(finish_excerpt((reports / "6_finish.rpt").read_text()))
    (out / "5_route_drc.rpt").write_text(ROUTER)
    (out / "6_drc.lyrdb").write_text(lyrdb_excerpt((reports / "6_drc.lyrdb").read_text()))
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print('usage: make_flow_cases.py REPORTS "WHERE THE REPORTS CAME FROM" [FOLDER]',
              file=sys.stderr)
        sys.exit(2)
    sys.exit(main(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]) if len(sys.argv) == 4 else HERE))
