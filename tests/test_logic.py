"""The logic bench (tb/run.sh) on the product RTL, on the planted fault and on RTL slips made
here from the product's text: each must move its figure, and a broken input must fail."""
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, 'rtl', 'tatsi_vccsel.sv')


def bench(rtl, out):
    r = subprocess.run(['sh', 'tb/run.sh', str(rtl), str(out)], cwd=ROOT, capture_output=True, text=True)
    figs = dict((m.group(1), int(m.group(2)))
                for m in re.finditer(r'^(failures|unknown_outputs) = (\d+)$', r.stdout, re.M))
    return r.returncode, figs


def slip(tmp_path, old, new):
    text = open(RTL).read()
    assert text.count(old) == 1, old
    p = tmp_path / 'tatsi_vccsel.sv'
    p.write_text(text.replace(old, new))
    return p


def test_product_rtl_passes(tmp_path):
    rc, figs = bench(RTL, tmp_path)
    assert rc == 0
    assert figs == {'failures': 0, 'unknown_outputs': 0}


def test_planted_fault_fails(tmp_path):
    copy = tmp_path / 'copy'
    (copy / 'rtl').mkdir(parents=True)
    (copy / 'rtl' / 'tatsi_vccsel.sv').write_text(open(RTL).read())
    patch = os.path.join(ROOT, 'tests', 'faults', 'vccsel-jump-compare.patch')
    subprocess.run(['patch', '-p1', '-s', '-i', patch], cwd=copy, check=True)
    rc, figs = bench(copy / 'rtl' / 'tatsi_vccsel.sv', tmp_path / 'b')
    assert rc == 0
    assert figs['failures'] > 0


@pytest.mark.parametrize('old, new', [
    ("below == 2'd3", "below == 2'd2"),                                      # fall after three
    ("below == 2'd3", "below == 2'd3 && ones != 3'd0"),                      # code 0 never falls
    ("take = eop & ~eop_q;", "take = eop & (~eop_q | eop);"),    # EOP counted each period
    ("always_ff @(negedge clk or negedge rst_q_n)", "always_ff @(posedge clk or negedge rst_q_n)"),
    ("end else if (ones == vsel) begin", "end else if (1'b0) begin"),        # equal code keeps the run
    ("vsel  <= ones;", "vsel  <= vsel + 3'd1;"),                             # rise by one step only
    ("vsel  <= 3'd7;\n      below", "vsel  <= 3'd6;\n      below"),          # reset value
])
def test_slips_fail(tmp_path, old, new):
    rc, figs = bench(slip(tmp_path, old, new), tmp_path)
    assert rc == 0
    assert figs['failures'] > 0


def test_unreset_output_is_unknown(tmp_path):
    rc, figs = bench(slip(tmp_path, "      code  <= 3'd0;\n", ""), tmp_path)
    assert rc == 0
    assert figs['unknown_outputs'] > 0


def test_garbled_rtl_fails(tmp_path):
    rc, figs = bench(slip(tmp_path, "endmodule", ""), tmp_path)
    assert rc != 0
    assert figs == {}


def test_missing_rtl_fails(tmp_path):
    rc, figs = bench(tmp_path / 'none.sv', tmp_path)
    assert rc != 0
    assert figs == {}


def test_lint_warning_fails(tmp_path):
    # an unused signal: Icarus runs it, Verilator -Wall refuses it
    rc, figs = bench(slip(tmp_path, "  logic       eop_q;", "  logic       spare;\n  logic       eop_q;"), tmp_path)
    assert rc != 0
    assert figs == {}


def gates(netlist, out):
    r = subprocess.run(['sh', 'tb/run.sh', '-g', str(netlist), str(out)], cwd=ROOT, capture_output=True, text=True)
    figs = dict((m.group(1), int(m.group(2)))
                for m in re.finditer(r'^(gate_failures|gate_unknown_outputs) = (\d+)$', r.stdout, re.M))
    return r.returncode, figs


def test_netlist_mode_catches_a_stuck_netlist(tmp_path):
    rc, figs = gates(os.path.join(ROOT, 'tests', 'cases', 'vccsel_gates_stuck.v'), tmp_path)
    assert rc == 0
    assert figs['gate_failures'] > 0
    assert figs['gate_unknown_outputs'] == 0


def test_netlist_mode_garbled_fails(tmp_path):
    p = tmp_path / 'n.v'
    p.write_text(open(os.path.join(ROOT, 'tests', 'cases', 'vccsel_gates_stuck.v')).read().replace('endmodule', ''))
    rc, figs = gates(p, tmp_path)
    assert rc != 0
    assert figs == {}
