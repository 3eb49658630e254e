"""flow/flow_report.py on the reports in tests/cases/flow_reports (values chosen so that each
violation count is a distinct power of two: a dropped or doubled one changes the sum)."""
import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'flow'))
import flow_report  # noqa: E402

CASE = os.path.join(ROOT, 'tests', 'cases', 'flow_reports')
STAGE = os.path.join('logs', 'sky130hd', 'tatsi_vccsel', 'base')
DRC = os.path.join('reports', 'sky130hd', 'tatsi_vccsel', 'base')


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / 'w')
    return tmp_path / 'w'


def edit_json(work, name, **changes):
    path = work / STAGE / name
    d = json.loads(path.read_text())
    for k, v in changes.items():
        if v is None:
            del d[k]
        else:
            d[k] = v
    path.write_text(json.dumps(d))


def run(work):
    return subprocess.run([sys.executable, os.path.join(ROOT, 'flow', 'flow_report.py'), str(work)],
                          capture_output=True, text=True)


def test_known_reports():
    f = flow_report.figures(CASE)
    assert f['setup_slack_ns'] == pytest.approx(56.5756)
    assert f['hold_slack_ns'] == pytest.approx(0.133753)
    # KLayout DRC 1 + route DRC 2 + antenna nets 4 + slew 8 + cap 16 + fanout 32; not iterations,
    # pins or timing counts
    assert f['violations'] == 63


def test_printed_lines():
    r = run(CASE)
    assert r.returncode == 0
    assert r.stdout.splitlines() == ['setup_slack_ns = 56.5756', 'hold_slack_ns = 0.1338', 'violations = 63']


def test_negative_slacks_keep_their_sign(work):
    edit_json(work, '6_report.json', finish__timing__setup__ws=-1.5, finish__timing__hold__ws=-0.25)
    f = flow_report.figures(work)
    assert f['setup_slack_ns'] == -1.5
    assert f['hold_slack_ns'] == -0.25


def test_clean_route(work):
    lyrdb = work / 'reports' / 'sky130hd' / 'tatsi_vccsel' / 'base' / '6_drc.lyrdb'
    text = lyrdb.read_text()
    lyrdb.write_text(text[:text.index('  <item>')] + text[text.index(' </items>'):])
    edit_json(work, '5_2_route.json', detailedroute__route__drc_errors=0,
              detailedroute__antenna__violating__nets=0)
    edit_json(work, '6_report.json', finish__timing__drv__max_slew=0, finish__timing__drv__max_cap=0,
              finish__timing__drv__max_fanout=0)
    assert flow_report.figures(work)['violations'] == 0


@pytest.mark.parametrize('name', [os.path.join(STAGE, '6_report.json'), os.path.join(STAGE, '5_2_route.json'),
                                  os.path.join(STAGE, '6_report.log'), os.path.join(DRC, '6_drc.lyrdb')])
def test_missing_report_fails(work, name):
    os.remove(work / name)
    r = run(work)
    assert r.returncode == 1
    assert r.stdout == ''


def test_garbled_json_fails(work):
    (work / STAGE / '6_report.json').write_text('{"finish__timing__setup__ws": 56.5')
    assert run(work).returncode == 1


@pytest.mark.parametrize('key', ['finish__timing__setup__ws', 'finish__timing__hold__ws',
                                 'finish__timing__drv__max_cap'])
def test_missing_key_fails(work, key):
    edit_json(work, '6_report.json', **{key: None})
    assert run(work).returncode == 1


@pytest.mark.parametrize('value', ['N/A', True, 1.5, -1])
def test_count_not_a_count_fails(work, value):
    edit_json(work, '5_2_route.json', detailedroute__route__drc_errors=value)
    assert run(work).returncode == 1


@pytest.mark.parametrize('value', ['-inf', float('nan'), None])
def test_slack_not_a_number_fails(work, value):
    if value is None:   # JSON null
        path = work / STAGE / '6_report.json'
        path.write_text(path.read_text().replace('0.133753', 'null'))
    else:
        edit_json(work, '6_report.json', finish__timing__hold__ws=value)
    assert run(work).returncode == 1


@pytest.mark.parametrize('corner', ['slow', 'fast'])
def test_one_corner_only_fails(work, corner):
    log = work / STAGE / '6_report.log'
    log.write_text(''.join(l for l in log.read_text().splitlines(True) if ('-corner %s ' % corner) not in l))
    r = run(work)
    assert r.returncode == 1
    assert corner in r.stderr


def test_drc_not_supported_text_fails(work):
    # what the flow's make drc writes where a platform has no deck
    (work / DRC / '6_drc.lyrdb').write_text('DRC not supported on this platform\n')
    assert run(work).returncode == 1


def test_drc_of_another_cell_fails(work):
    path = work / DRC / '6_drc.lyrdb'
    path.write_text(path.read_text().replace('<top-cell>tatsi_vccsel</top-cell>', '<top-cell>nokit_top</top-cell>'))
    assert run(work).returncode == 1


def test_drc_cut_short_fails(work):
    path = work / DRC / '6_drc.lyrdb'
    path.write_text(path.read_text()[:-200])
    assert run(work).returncode == 1
