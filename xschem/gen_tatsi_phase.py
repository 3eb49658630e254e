#!/usr/bin/env python3
"""Writes xschem/tatsi_phase.sch (xschem) from the device list below.

    python3 xschem/gen_tatsi_phase.py

tatsi_phase is drawn as a list of sized gates; this script places each device with labels on
its pins and writes the schematic. The schematic is a generated file: edit this script, not it.
"""
import sys
import os
OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'tatsi_phase.sch')
devs = []   # (name, kind, d, g, s, b, w, l, comment)
N, P = 'nfet_01v8', 'pfet_01v8_hvt'
WN, WP = 0.42, 0.63

def m(name, kind, d, g, s, w, l=0.15, note=''):
    b = 'VSS' if kind == N else 'VDD'
    devs.append((name, kind, d, g, s, b, w, l, note))

def inv(n, a, y, wn=WN, wp=WP, l=0.15, note=''):
    m(n+'N', N, y, a, 'VSS', wn, l, note)
    m(n+'P', P, y, a, 'VDD', wp, l, '')

def tg(n, a, y, gn, gp, note=''):
    # transmission gate a <-> y, on when gn high / gp low
    m(n+'N', N, y, gn, a, WN, 0.15, note)
    m(n+'P', P, y, gp, a, WN, 0.15, '')

def nand2(n, a, b, y, wn=WN, wp=WP, note=''):
    m(n+'NA', N, y, a, n+'_x', wn, 0.15, note)
    m(n+'NB', N, n+'_x', b, 'VSS', wn)
    m(n+'PA', P, y, a, 'VDD', wp)
    m(n+'PB', P, y, b, 'VDD', wp)

def nor2(n, a, b, y, wn=WN, wp=WP, note=''):
    m(n+'NA', N, y, a, 'VSS', wn, 0.15, note)
    m(n+'NB', N, y, b, 'VSS', wn)
    m(n+'PA', P, y, a, n+'_x', wp)
    m(n+'PB', P, n+'_x', b, 'VDD', wp)

# ---------------------------------------------------------------- clocks and reset
inv('MCKB', 'CLK', 'CKB', 0.42, 0.84, note='CLK sees one inverter; CKB drives every master TG')
inv('MCK', 'CKB', 'CK', 0.84, 1.5, note='CK for the n-side of the CLK-high TGs; about 30 fF of TG gates')
inv('MRS', 'RST_N', 'RST', note='active-high reset for the NOR outputs (ST1, ST2, S1)')

# ---------------------------------------------------------------- synchroniser S1, T, C
# latch low: TG on while CLK low (n gate CKB, p gate CK); latch high: the opposite
tg('MS1A', 'TRIG', 's1m', 'CKB', 'CK', note='S1 master: node holds at most 100 ns')
inv('MS1B', 's1m', 's1a')
tg('MS1C', 's1a', 's1s', 'CK', 'CKB', note='S1 slave')
nor2('MS1D', 's1s', 'RST', 'S1', note='S1 = TRIG at the rising edge; 0 in reset')
tg('MS2A', 'S1', 's2m', 'CKB', 'CK', note='T master')
inv('MS2B', 's2m', 's2a')
tg('MS2C', 's2a', 's2s', 'CK', 'CKB', note='T slave')
inv('MS2D', 's2s', 'T', note='T: second synchroniser stage')
tg('MS3A', 'T', 'C', 'CKB', 'CK', note='C: T of the last period, valid while CLK high (read only then)')

# ---------------------------------------------------------------- D1 (DRST = NOT D1)
# f = XB(D1 + T) + D1 G ; gate gives NOT f
m('MD1N1', N, 'd1g', 'XB', 'd1n1', WN, 0.15, 'D1+ = XB (D1 + T) + D1 G, one AOI')
m('MD1N2', N, 'd1n1', 'D1', 'VSS', WN)
m('MD1N3', N, 'd1n1', 'T', 'VSS', WN)
m('MD1N4', N, 'd1g', 'D1', 'd1n2', WN)
m('MD1N5', N, 'd1n2', 'G', 'VSS', WN)
m('MD1P1', P, 'd1p1', 'XB', 'VDD', WP)
m('MD1P2', P, 'd1p2', 'D1', 'VDD', WP)
m('MD1P3', P, 'd1p1', 'T', 'd1p2', WP)
m('MD1P4', P, 'd1g', 'D1', 'd1p1', WP)
m('MD1P5', P, 'd1g', 'G', 'd1p1', WP)
tg('MD1A', 'd1g', 'd1m', 'CKB', 'CK', note='D1 master')
inv('MD1B', 'd1m', 'd1a')
tg('MD1C', 'd1a', 'd1s', 'CK', 'CKB', note='D1 slave')
nand2('MD1D', 'd1s', 'RST_N', 'DRST', 1.0, 1.5, note='DRST = NOT D1, 1 in reset; 20 fF load')
inv('MD1E', 'DRST', 'D1', note='static D1 for the logic')

# ---------------------------------------------------------------- G (IDLE = NOT G)
# f = D1 (XB + ST1 + ST2)
m('MGN1', N, 'gg', 'D1', 'gn1', WN, 0.15, 'G+ = D1 (XB + ST1 + ST2), one OAI')
m('MGN2', N, 'gn1', 'XB', 'VSS', WN)
m('MGN3', N, 'gn1', 'ST1', 'VSS', WN)
m('MGN4', N, 'gn1', 'ST2', 'VSS', WN)
m('MGP1', P, 'gg', 'D1', 'VDD', WP)
m('MGP2', P, 'gg', 'XB', 'gp1', WP)
m('MGP3', P, 'gp1', 'ST1', 'gp2', WP)
m('MGP4', P, 'gp2', 'ST2', 'VDD', WP)
tg('MGA', 'gg', 'gm', 'CKB', 'CK', note='G master')
inv('MGB', 'gm', 'ga')
tg('MGC', 'ga', 'G', 'CK', 'CKB', note='G slave; node G (held 100 ns) feeds the logic')
nand2('MGD', 'G', 'RST_N', 'IDLE', 4.0, 8.0, note='IDLE = NOT G, 1 in reset; 0.2 pF load, 1 ns edges at ss_cold')

# ---------------------------------------------------------------- X (has run)
# f = ST1 + X D1
m('MXN1', N, 'xg', 'ST1', 'VSS', WN, 0.15, 'X+ = ST1 + X D1, one AOI')
m('MXN2', N, 'xg', 'X', 'xn1', WN)
m('MXN3', N, 'xn1', 'D1', 'VSS', WN)
m('MXP1', P, 'xg', 'ST1', 'xp1', WP)
m('MXP2', P, 'xp1', 'X', 'VDD', WP)
m('MXP3', P, 'xp1', 'D1', 'VDD', WP)
tg('MXA', 'xg', 'xm', 'CKB', 'CK', note='X master')
inv('MXB', 'xm', 'xa')
tg('MXC', 'xa', 'X', 'CK', 'CKB', note='X slave; node X feeds its own AOI and nothing static')
nand2('MXD', 'X', 'RST_N', 'XB', note='XB, 1 in reset')
nor2('MEO', 'XB', 'D1', 'EOP', 1.0, 2.0, note='EOP = X AND NOT D1: the period after D1 falls')

# ---------------------------------------------------------------- ST1 / PRE1
# ST1N = G XB ST1B + ST2 C, latched while CLK high (sampled at the falling edge)
m('MSN1', N, 'sg', 'G', 'sn1', WN, 0.15, 'NOT(G XB ST1B + ST2 C): next ST1')
m('MSN2', N, 'sn1', 'XB', 'sn2', WN)
m('MSN3', N, 'sn2', 'n3', 'VSS', WN)
m('MSN4', N, 'sg', 'ST2', 'sn3', WN)
m('MSN5', N, 'sn3', 'C', 'VSS', WN)
m('MSP1', P, 'sp1', 'G', 'VDD', WP)
m('MSP2', P, 'sp1', 'XB', 'VDD', WP)
m('MSP3', P, 'sp1', 'n3', 'VDD', WP)
m('MSP4', P, 'sg', 'ST2', 'sp1', WP)
m('MSP5', P, 'sg', 'C', 'sp1', WP)
tg('MP1A', 'sg', 'm1', 'CK', 'CKB', note='latch high: ST1N until the falling edge')
inv('MP1B', 'm1', 'a1')
tg('MP1C', 'a1', 'n2', 'CKB', 'CK', note='latch low: n2 = PRE1 from the falling edge on')
inv('MP1D', 'n2', 'PRE1B')
tg('MS1T', 'PRE1B', 'n3', 'CK', 'CKB', note='ST1 latch (CLK high), equal to the ST2 latch')
nor2('MS1O', 'n3', 'RST', 'ST1', 1.0, 3.0, note='ST1 output, 0 in reset; edges into the level shifter and about 40 fF inside')

# ---------------------------------------------------------------- ST2 / PRE2
tg('MP2C', 'ST1', 'n4', 'CKB', 'CK', note='latch low: n4 = PRE2 = ST1 at the falling edge')
inv('MP2D', 'n4', 'PRE2B')
tg('MS2T', 'PRE2B', 'n5', 'CK', 'CKB', note='ST2 latch (CLK high), equal to the ST1 latch')
nor2('MS2O', 'n5', 'RST', 'ST2', 1.0, 3.0, note='ST2 output, same size as ST1 (matched edge)')

# ---------------------------------------------------------------- discharge DS1, DS2
LD = 3.0
inv('MDL1A', 'ST1', 'ST1B', 0.84, 1.5, note='drives the slow inverter only')
inv('MJCK', 'ST1', 'ST1J', 1.0, 2.0, note='counter clock complement: light load, small skew to ST1 (counter hold time)')
inv('MDL1B', 'ST1B', 'ST1D', 0.42, 0.42, l=LD, note='slow inverter: the DS lag after ST falls')
inv('MDL2A', 'ST2', 'ST2B', 0.84, 1.5, note='same as ST1 (equal loads on ST1 and ST2 where it is cheap)')
inv('MDL2B', 'ST2B', 'ST2D', 0.42, 0.42, l=LD, note='slow inverter')
for k, pre, st in (('1', 'n2', 'ST1'), ('2', 'n4', 'ST2')):
    ds = 'DS'+k
    d = st+'D'
    m('MDS%sN1' % k, N, ds, pre, 'ds%sx' % k, 1.0, 0.15, 'DS%s = NOT(PRE%s RST_N + ST%s delayed), AOI21' % (k, k, k))
    m('MDS%sN2' % k, N, 'ds%sx' % k, 'RST_N', 'VSS', 1.0)
    m('MDS%sN3' % k, N, ds, d, 'VSS', 0.6)
    m('MDS%sP1' % k, P, 'ds%sy' % k, pre, 'VDD', 2.0)
    m('MDS%sP2' % k, P, 'ds%sy' % k, 'RST_N', 'VDD', 2.0)
    m('MDS%sP3' % k, P, ds, d, 'ds%sy' % k, 2.0)

# ---------------------------------------------------------------- strobe counter: 4-stage Johnson on ST1 rising
# master on while ST1 low (n gate ST1B, p gate ST1), slave on while ST1 high; outputs 0 while XB = 1
# stage 0 input D0 = NOT Q3 + W Q2 = NOT(Q3 (WB + Q2B)), Q2B = node js2
m('MJ0N1', N, 'jd0', 'Q3', 'jn0', WN, 0.15, 'D0 = NOT(Q3 (WB + Q2B)): Johnson feedback, frozen once W is set')
m('MJ0N2', N, 'jn0', 'WB', 'VSS', WN)
m('MJ0N3', N, 'jn0', 'js2', 'VSS', WN)
m('MJ0P1', P, 'jd0', 'Q3', 'VDD', WP)
m('MJ0P2', P, 'jd0', 'WB', 'jp0', WP)
m('MJ0P3', P, 'jp0', 'js2', 'VDD', WP)
prev = 'jd0'
for k in range(4):
    tg('MJ%dA' % k, prev, 'jm%d' % k, 'ST1J', 'ST1', note='counter stage %d master (ST1 low)' % k)
    inv('MJ%dB' % k, 'jm%d' % k, 'ja%d' % k)
    tg('MJ%dC' % k, 'ja%d' % k, 'js%d' % k, 'ST1', 'ST1J', note='slave (ST1 high)')
    nor2('MJ%dD' % k, 'js%d' % k, 'XB', 'Q%d' % k, note='Q%d, 0 until X is set' % k)
    prev = 'Q%d' % k
# W: set at the ST1 falling edge in state 0001 (Q3 AND NOT Q2), kept by itself
m('MWN1', N, 'wg', 'W', 'VSS', WN, 0.15, 'NOT(W + Q3 Q2B): W is set once, 2.6 us into the run')
m('MWN2', N, 'wg', 'Q3', 'wn1', WN)
m('MWN3', N, 'wn1', 'js2', 'VSS', WN)
m('MWP1', P, 'wg', 'W', 'wp1', WP)
m('MWP2', P, 'wp1', 'Q3', 'VDD', WP)
m('MWP3', P, 'wp1', 'js2', 'VDD', WP)
tg('MWA', 'wg', 'wm', 'ST1', 'ST1J', note='W master (ST1 high)')
nor2('MWB', 'wm', 'XB', 'wa', note='0 until X is set')
tg('MWC', 'wa', 'W', 'ST1J', 'ST1', note='W slave (ST1 low): driven in idle and in reset')
inv('MWD', 'W', 'WB')
# STRB = W Q2 Q3B ST1 CKB: state 1110 (4.0-4.4 us), ST1 high, CLK low -> 4.1-4.2 us once
m('MSBN1', N, 'sbg', 'W', 'sbn1', 1.0, 0.15, 'NAND5: W, Q2, NOT Q3, ST1, CLK low')
m('MSBN2', N, 'sbn1', 'Q2', 'sbn2', 1.0)
m('MSBN3', N, 'sbn2', 'js3', 'sbn3', 1.0)
m('MSBN4', N, 'sbn3', 'ST1', 'sbn4', 1.0)
m('MSBN5', N, 'sbn4', 'CKB', 'VSS', 1.0)
for i, g in enumerate(('W', 'Q2', 'js3', 'ST1', 'CKB')):
    m('MSBP%d' % (i+1), P, 'sbg', g, 'VDD', WP)
inv('MSBO', 'sbg', 'STRB', 5.0, 12.0, note='STRB driver: 0.3 pF, 1 ns edges at ss_cold')

# ---------------------------------------------------------------- write the schematic
ports = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'CLK'), ('ipin', 'TRIG'), ('ipin', 'RST_N'),
         ('opin', 'ST1'), ('opin', 'DS1'), ('opin', 'ST2'), ('opin', 'DS2'), ('opin', 'IDLE'),
         ('opin', 'STRB'), ('opin', 'DRST'), ('opin', 'EOP')]
HEADER = '''GENERATED by xschem/gen_tatsi_phase.py: edit that script, not this file.
tatsi_phase: timing of the output stage in sized CMOS (nfet_01v8, pfet_01v8_hvt), VDD domain, 216 transistors.
CLK 5 MHz (rising edges n*200 ns). CKB = NOT CLK, CK = NOT CKB. Latch-low: TG on while CLK low; latch-high: TG on
 while CLK high. Every latch is a TG into a static gate; its node is held at most 100 ns while CLK runs
 (the counter's nodes at most 200 ns while ST1 runs; they are forced by XB outside a run).
Synchroniser: S1 = TRIG and T = S1 at the rising edge (two flops); C = T of the last period, a latch-low node
 read only while CLK high.
State (rising edge; outputs forced by RST_N through the output NANDs):
 D1+ = XB (D1 + T) + D1 G      DRST = NOT D1
 G+  = D1 (XB + ST1 + ST2)     IDLE = NOT G
 X+  = ST1 + X D1              EOP  = X AND NOT D1 (the period after D1 falls, as E+ = D1 NOT G X)
ST1N = G XB ST1B + ST2 C (SB OR ST2 AND C), latched high then low: PRE1 = ST1N at the falling edge;
 ST1 = PRE1 at the rising edge (latch-high). PRE2 = ST1 at the falling edge (latch-low); ST2 = PRE2 at the
 rising edge. ST1 and ST2 come from equal latch-high stages with equal NOR outputs (0 in reset).
DSk = NOT(PREk RST_N + STk delayed): DSk falls 100 ns before STk rises; STk delayed by an inverter pair, the
 second 0.42/3 um: DSk rises 0.5-1.1 ns after STk falls over the corners; DSk is 1 at once in reset.
Strobe: 4-stage Johnson counter on ST1 rising edges, 0 while X = 0 (it counts from the first ST1 edge),
 D0 = NOT Q3 + W Q2. W (ST1 falling edge) = W + Q3 NOT Q2, set in state 0001 (2.6 us); from then
 the counter fills with ones and stays 1111. State 1110 follows W once, at the 11th ST1 edge (4.0 us):
 STRB = W Q2 NOT Q3 ST1 NOT CLK, high 4.1-4.2 us after RUN rises, once a run.'''
L = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
L.append('T {%s} -1000 -2200 0 0 0.25 0.25 {}' % HEADER)
for i, (t, n) in enumerate(ports):
    L.append('C {%s.sym} -1000 %d 0 0 {name=p%d lab=%s}' % (t, -900 + 40*i, i+1, n))
lab = 0
def lp(x, y, net, flip):
    global lab
    lab += 1
    L.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, flip, lab, net))
cols = 12
for i, (name, kind, d, g, s, b, w, l, note) in enumerate(devs):
    x = -600 + (i % cols) * 260
    y = -1400 + (i // cols) * 200
    ad = round(w*0.29, 4); pd = round(2*(w+0.29), 4)
    L.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s\nL=%g\nW=%g\nnf=1\nmult=1\nad=%g\npd=%g\nas=%g\nps=%g\nnrd=0\nnrs=0\nsa=0\nsb=0\nsd=0\nmodel=%s\nspiceprefix=X}'
             % (kind, x, y, name, l, w, ad, pd, ad, pd, kind))
    if kind == N:
        lp(x+20, y-30, d, 1); lp(x-20, y, g, 0); lp(x+20, y+30, s, 1); lp(x+20, y, b, 1)
    else:
        lp(x+20, y-30, s, 1); lp(x-20, y, g, 0); lp(x+20, y+30, d, 1); lp(x+20, y, b, 1)
    if note:
        L.append('T {%s} %d %d 0 0 0.12 0.12 {}' % (note.replace('{', '(').replace('}', ')'), x-20, y+45))
open(OUT, 'w').write('\n'.join(L) + '\n')
print('transistors', len(devs))
