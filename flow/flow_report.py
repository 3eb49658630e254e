"""Figures of the flow bench, from the stock OpenROAD flow's own reports of tatsi_vccsel.

    python3 flow/flow_report.py WORK_HOME

setup_slack_ns, hold_slack_ns: the finish stage's worst slack (6_report.json,
finish__timing__setup__ws and __hold__ws), which OpenSTA takes over every corner of the session;
the session must have read both the slow and the fast Liberty (6_report.log).
violations = KLayout DRC items of the final GDS (6_drc.lyrdb, the flow's `make drc`)
           + detailed-route DRC errors + antenna-violating nets (5_2_route.json)
           + max slew, max capacitance and max fanout violations at finish (6_report.json).
A missing file, key or corner, or a value that is not a number, is an error (exit 1).
"""
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ET

STAGE_DIR = 'sky130hd/tatsi_vccsel/base'
CORNERS = ('slow', 'fast')
ROUTE_KEYS = ('detailedroute__route__drc_errors', 'detailedroute__antenna__violating__nets')
FINISH_DRV_KEYS = ('finish__timing__drv__max_slew', 'finish__timing__drv__max_cap',
                   'finish__timing__drv__max_fanout')


class FlowReportError(Exception):
    pass


def _load(path):
    if not os.path.isfile(path):
        raise FlowReportError('missing report %s' % path)
    try:
        with open(path) as f:
            return json.load(f)
    except ValueError as e:
        raise FlowReportError('unreadable report %s: %s' % (path, e))


def _number(metrics, key, path):
    if key not in metrics:
        raise FlowReportError('%s has no %s' % (path, key))
    v = metrics[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise FlowReportError('%s: %s is %r, not a number' % (path, key, v))
    return float(v)


def _count(metrics, key, path):
    v = _number(metrics, key, path)
    if v < 0 or v != int(v):
        raise FlowReportError('%s: %s is %r, not a count' % (path, key, v))
    return int(v)


def corners_read(log_path):
    """The corners whose Liberty the finish session read: read_liberty -corner NAME lines."""
    if not os.path.isfile(log_path):
        raise FlowReportError('missing log %s' % log_path)
    with open(log_path) as f:
        return set(re.findall(r'^read_liberty -corner (\S+) ', f.read(), re.M))


def drc_items(path, top='tatsi_vccsel'):
    """Items of a KLayout report database; it must be of the block's top cell."""
    if not os.path.isfile(path):
        raise FlowReportError('missing report %s' % path)
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise FlowReportError('unreadable report %s: %s' % (path, e))
    items = root.find('items')
    if root.tag != 'report-database' or items is None:
        raise FlowReportError('%s is not a KLayout report database' % path)
    if root.findtext('top-cell') != top:
        raise FlowReportError('%s is of cell %r, not %s' % (path, root.findtext('top-cell'), top))
    return len(items.findall('item'))


def figures(work_home):
    logs = os.path.join(work_home, 'logs', STAGE_DIR)
    finish_path = os.path.join(logs, '6_report.json')
    route_path = os.path.join(logs, '5_2_route.json')
    finish = _load(finish_path)
    route = _load(route_path)
    missing = set(CORNERS) - corners_read(os.path.join(logs, '6_report.log'))
    if missing:
        raise FlowReportError('the finish session did not read corner(s) %s' % ', '.join(sorted(missing)))
    setup = _number(finish, 'finish__timing__setup__ws', finish_path)
    hold = _number(finish, 'finish__timing__hold__ws', finish_path)
    violations = drc_items(os.path.join(work_home, 'reports', STAGE_DIR, '6_drc.lyrdb'))
    violations += sum(_count(route, k, route_path) for k in ROUTE_KEYS)
    violations += sum(_count(finish, k, finish_path) for k in FINISH_DRV_KEYS)
    return {'setup_slack_ns': setup, 'hold_slack_ns': hold, 'violations': violations}


def main(argv):
    if len(argv) != 2:
        print('usage: flow_report.py WORK_HOME', file=sys.stderr)
        return 2
    try:
        f = figures(argv[1])
    except FlowReportError as e:
        print('flow: %s' % e, file=sys.stderr)
        return 1
    print('setup_slack_ns = %.4f' % f['setup_slack_ns'])
    print('hold_slack_ns = %.4f' % f['hold_slack_ns'])
    print('violations = %d' % f['violations'])
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
