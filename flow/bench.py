"""Flow bench: the controller through the stock flow at slow and fast corners"""

import sys

from . import reports
from .run import FlowError, run, work_folder


def main():
    work = work_folder()

    # Route with four threads, because the flow comes late in the sign-off run and its routing then
    # sets the run's end. The routed design is the same as with one thread.
    try:
        cpu, wall = run(work, cores=4)
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"flow: {cpu:.0f} s of CPU, {wall:.0f} s of wall time", flush=True)

    # Read the flow's reports
    report_folder, log_folder = reports.folders(work)
    try:
        slack = reports.corner_slack(report_folder / "6_corner_slack.rpt")
        errors, antenna = reports.route_violations(log_folder / "5_2_route.json",
                                                   report_folder / "5_route_drc.rpt")
        cells, area, core = reports.design_size(log_folder / "6_report.json")
    except reports.ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"flow: {cells} cells, {area:.0f} um2 in a core of {core:.0f} um2")
    for (corner, check), value in sorted(slack.items()):
        print(f"{corner}_{check}_slack_ns = {value:.4f}")
    for corner, value in reports.worst_by_corner(slack).items():
        print(f"{corner}_slack_ns = {value:.4f}")
    print(f"route_drc_errors = {errors}")
    print(f"antenna_nets = {antenna}")
    print(f"route_violations = {errors + antenna}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
