#!/usr/bin/env python3
"""Writes xschem/tatsi_phase.sch (xschem) from the device list below.

    python3 xschem/gen_tatsi_phase.py

tatsi_phase is drawn as a list of sized gates; this script places each device with labels on
its pins and writes the schematic. The schematic is a generated file: edit this script, not it.
"""
import os
OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'tatsi_phase.sch')
devs = []   # (name, kind, d, g, s, b, w, l, comment)
pas = []    # (name, kind, a, b, w, l, comment): res_high_po (a, b) or cap_mim_m3_1 (top a, bottom b)
N, P = 'nfet_01v8', 'pfet_01v8_hvt'
WN, WP = 0.42, 0.63


def m(name, kind, d, g, s, w, l=0.15, note=''):
    b = 'VSS' if kind == N else 'VDD'
    devs.append((name, kind, d, g, s, b, w, l, note))


def res(n, a, b, l, note=''):
    # res_high_po, 0.35 um wide: R = 325 (l + 0.25)/0.35 + 2 heads (about 0.7 kOhm), -15/+14 % at the corners
    pas.append((n, 'R', a, b, 0.35, l, note))


def cap(n, a, w, note=''):
    # cap_mim_m3_1, w x w um, about 2 fF/um2 (+/-11 %); bottom plate on VSS
    pas.append((n, 'C', a, 'VSS', w, w, note))


def inv(n, a, y, wn=WN, wp=WP, l=0.15, note=''):
    m(n+'N', N, y, a, 'VSS', wn, l, note)
    m(n+'P', P, y, a, 'VDD', wp, l)


def tg(n, a, y, gn, gp, note=''):
    # transmission gate a <-> y, on while gn is high (gp low)
    m(n+'N', N, y, gn, a, WN, 0.15, note)
    m(n+'P', P, y, gp, a, WN, 0.15)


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


def nor3(n, a, b, c, y, wn=WN, wp=WP, note=''):
    m(n+'NA', N, y, a, 'VSS', wn, 0.15, note)
    m(n+'NB', N, y, b, 'VSS', wn)
    m(n+'NC', N, y, c, 'VSS', wn)
    m(n+'PA', P, y, a, n+'_x', wp)
    m(n+'PB', P, n+'_x', b, n+'_y', wp)
    m(n+'PC', P, n+'_y', c, 'VDD', wp)


def dff(n, d, q, out, wn=WN, wp=WP, note=''):
    # rising-edge flop: master TG on while CLK low, slave TG on while CLK high; Q = D.
    # nodes refreshed every 100 ns while CLK runs; the output gate forces Q in reset
    tg(n+'A', d, n+'m', 'CKB', 'CK', note=note)
    # L = 0.6 um: the master-to-slave path outlasts the overlap of CK and CKB at each edge, so D
    # cannot race through both latches (P1 did at ff_hot with mismatch, notes/phase-race-through.md)
    inv(n+'B', n+'m', n+'mb', l=0.6)
    tg(n+'C', n+'mb', n+'s', 'CK', 'CKB')
    if out == 'nor':
        nor2(n+'D', n+'s', 'RST', q, wn, wp, note='Q = D, 0 in reset; node %ss is NOT Q' % n)
    else:
        nand2(n+'D', n+'s', 'RST_N', q, wn, wp, note='Q = D, 1 in reset')


def tspc(n, ck, c, note=''):
    # toggle stage, one clock wire (no complementary phases, nothing to race): c inverts at each rising ck
    m(n+'P1', P, n+'a', c, 'VDD', WP, 0.15, note)
    m(n+'P2', P, n+'x', ck, n+'a', WP)
    m(n+'N1', N, n+'x', c, 'VSS', WN)
    m(n+'P3', P, n+'y', ck, 'VDD', WP)
    m(n+'N2', N, n+'y', n+'x', n+'b', WN)
    m(n+'N3', N, n+'b', ck, 'VSS', WN)
    m(n+'P4', P, c, n+'y', 'VDD', WP)
    m(n+'N4', N, c, ck, n+'d', WN)
    m(n+'N5', N, n+'d', n+'y', 'VSS', WN)


# clocks and reset
inv('MCKB', 'CLK', 'CKB', 0.42, 0.84, note='CLK sees one inverter')
inv('MCK', 'CKB', 'CK', 0.84, 1.5, note='CK and CKB: about 25 fF of TG gates each')
inv('MRS', 'RST_N', 'RST', note='active-high reset for the NOR outputs')

# synchroniser: two static flops; a closed latch is a cross-coupled pair (the feedback inverter through a
# TG on the opposite phase: no ratio to hold, and a metastable node resolves by regeneration)
def fb(n, y, a, gn, gp, note=''):
    inv(n+'I', y, n+'_f', note=note)
    tg(n+'T', n+'_f', a, gn, gp)


tg('MS1A', 'TRIG', 's1m', 'CKB', 'CK', note='S1 master: samples TRIG at the rising edge')
inv('MS1B', 's1m', 's1mb')
fb('MS1K', 's1mb', 's1m', 'CK', 'CKB', note='closes the master loop while CLK high')
tg('MS1C', 's1mb', 's1s', 'CK', 'CKB', note='S1 slave')
inv('MS1D', 's1s', 'S1')
fb('MS1E', 'S1', 's1s', 'CKB', 'CK', note='closes the slave loop while CLK low')
tg('MT1A', 'S1', 'tm', 'CKB', 'CK', note='T master: S1 has had 100 ns to resolve')
inv('MT1B', 'tm', 'tmb')
fb('MT1K', 'tmb', 'tm', 'CK', 'CKB')
tg('MT1C', 'tmb', 'ts', 'CK', 'CKB', note='T slave; node ts = NOT T (static)')
nor2('MT1D', 'ts', 'RST', 'T', note='T, 0 in reset')
fb('MT1E', 'T', 'ts', 'CKB', 'CK')

# sequence: U = T + P1 + P2 (trigger or a period under way), U1 and U2 = U one and two edges later
nor3('MUB', 'T', 'P1', 'P2', 'UB', note='UB = NOT(T + P1 + P2)')
inv('MU', 'UB', 'U')
dff('MU1', 'UB', 'I1', 'nand', note='U1 flop; its output NAND gives I1 = NOT U1, 1 in reset')
inv('MCL', 'I1', 'U1', note='U1 = NOT I1; I1 is also the counter clear')
dff('MU2', 'U1', 'U2', 'nor', note='U2 flop: U two edges late')
# P1N = U U1 NOT U2 + P2 T as NOT((UB + I1 + U2)(P2B + TB)); P2B, TB are latch nodes
m('MPN1', N, 'p1n', 'UB', 'pn1', WN, 0.15, 'P1N = NOT((UB + I1 + U2)(P2B + TB)): start, or continue after ST2 while T')
m('MPN2', N, 'p1n', 'I1', 'pn1', WN)
m('MPN3', N, 'p1n', 'U2', 'pn1', WN)
m('MPN4', N, 'pn1', 'MP2s', 'VSS', WN)
m('MPN5', N, 'pn1', 'ts', 'VSS', WN)
m('MPP1', P, 'pp1', 'UB', 'VDD', WP)
m('MPP2', P, 'pp2', 'I1', 'pp1', WP)
m('MPP3', P, 'p1n', 'U2', 'pp2', WP)
m('MPP4', P, 'pp3', 'MP2s', 'VDD', WP)
m('MPP5', P, 'p1n', 'ts', 'pp3', WP)
dff('MP1', 'p1n', 'P1', 'nor', 0.84, 1.5, note='P1: half 1 drives next')
dff('MP2', 'P1', 'P2', 'nor', 0.84, 1.5, note='P2 = P1 one edge late')
nor2('MDR', 'U', 'U2', 'DRST', 0.84, 2.0, note='DRST = NOT(U + U2), 1 in reset; 20 fF')
# the ELEC ground switch and the parks open one edge after SO1 has closed: SO1's charge goes to
# ground, not into a floating ELEC (an open electrode dipped VFB 63 mV below VSS)
nand2('MID', 'U1', 'U2', 'IDLE', 4.0, 8.0, note='IDLE = NOT(U1 U2): falls as half 1 starts, rises one edge after the run; 0.2 pF, 1 ns at ss_cold')
nor2('MEA', 'I1', 'U2', 'E1', note='E1 = U1 NOT U2: the period before half 1, SO1 closes into the grounded ELEC')

# outputs to tatsi_out: DSk falls with Pk; STk follows Pk through an RC (res_high_po into a MIM, the same for
# both edges) read by an inverter with its threshold near VDD/2; DSk rises once STk, delayed by a second,
# larger RC, has fallen. The RCs move the other way from the transistors over the corners (low R and C
# with slow devices, high with fast ones), so the delays spread less than a gate's.
WBN, WBP = 0.42, 1.26   # inverter with its threshold near VDD/2 (hvt pfet about a third of the nfet)
for k in ('1', '2'):
    p, st, ds = 'P'+k, 'ST'+k, 'DS'+k
    res('RSA'+k, p, 'ra'+k, 66, note='62 kOhm x 50 fF: ST%s 2-5 ns after P%s, both edges' % (k, k))
    cap('CSA'+k, 'ra'+k, 5.0)
    inv('MSA'+k, 'ra'+k, 'sa'+k, WBN, WBP, note='reads the RC at about VDD/2')
    nor2('MSO'+k, 'sa'+k, 'RST', st, 1.0, 3.0, note='%s, 0 at once in reset; level shifter input and internal loads' % st)
    res('RSB'+k, st, 'rb'+k, 66, note='62 kOhm x 180 fF: DS lags ST by about 10 ns, so the leaving source\'s tail reaches ELEC through SO')
    cap('CSB'+k, 'rb'+k, 9.5)
    inv('MSB'+k, 'rb'+k, 'sb'+k, WBN, WBP)
    inv('MSC'+k, 'sb'+k, 'sc'+k)
    if k == '1':
        nor3('MDS1', p, 'E1', 'sc1', ds, 1.0, 3.0, note='DS1 = NOT(P1 + E1 + ST1 delayed): falls first, rises last, 1 in reset')
    else:
        nor2('MDS2', p, 'sc2', ds, 1.0, 2.0, note='DS2 = NOT(P2 + ST2 delayed): falls first, rises last, 1 in reset')

# strobe counter: four toggle stages, ripple, counting P1 rising edges; cleared while IDLE
tspc('MC0', 'P1', 'c0', note='count stage 0, clock P1')
m('MC0R', N, 'c0', 'I1', 'VSS', WN, 0.15, 'clear (P1 low then: c0 floats)')
inv('MC0I', 'c0', 'cb0', note='clock of stage 1: rises when c0 falls')
for k in (1, 2, 3):
    tspc('MC%d' % k, 'cb%d' % (k-1), 'c%d' % k, note='count stage %d' % k)
    m('MC%dR' % k, N, 'MC%dx' % k, 'I1', 'VSS', WN, 0.15, 'clear: x low, y high, so c%d = 0 at the clock high' % k)
    m('MC%dS' % k, P, 'MC%dy' % k, 'U1', 'VDD', WP)
    if k < 3:
        inv('MC%dI' % k, 'c%d' % k, 'cb%d' % k)

# F: strobe flag. Master latch (CLK low) takes c3 c1 c0 (count 11, from 4.0 us) + F U2, so it sets at the
# falling edge 4.1 us after RUN rises and clears half a period after U2 falls; slave (CLK high) = F one
# half-period later. Both static.
m('MFN1', N, 'fd', 'c3', 'fn1', WN, 0.15, 'fd = NOT(c3 c1 c0 + Fs U2)')
m('MFN2', N, 'fn1', 'c1', 'fn2', WN)
m('MFN3', N, 'fn2', 'c0', 'VSS', WN)
m('MFN4', N, 'fd', 'fsn', 'fn3', WN)
m('MFN5', N, 'fn3', 'U2', 'VSS', WN)
m('MFP1', P, 'fp1', 'fsn', 'VDD', WP)
m('MFP2', P, 'fp1', 'U2', 'VDD', WP)
m('MFP3', P, 'fd', 'c3', 'fp1', WP)
m('MFP4', P, 'fd', 'c1', 'fp1', WP)
m('MFP5', P, 'fd', 'c0', 'fp1', WP)
tg('MFA', 'fd', 'fmn', 'CKB', 'CK', note='F master (CLK low)')
nor2('MFB', 'fmn', 'RST', 'FM', note='FM: strobe taken; 0 in reset')
fb('MFK', 'FM', 'fmn', 'CK', 'CKB')
tg('MFC', 'FM', 'fsn', 'CK', 'CKB', note='F slave (CLK high); node fsn = Fs')
nand2('MFD', 'fsn', 'RST_N', 'FSB', note='FSB = NOT Fs, 1 in reset')
fb('MFE', 'FSB', 'fsn', 'CKB', 'CK')
nand2('MSM', 'FM', 'U', 'SMP', 2.0, 3.0, note='SMP = NOT(FM U): falls at the strobe edge, rises as the run ends, before IDLE grounds ELEC; 0.1 pF')
res('RSD', 'FM', 'rd', 110, note='103 kOhm x 50 fF: FM 2-10 ns late')
cap('CSD', 'rd', 5.0)
inv('MSE', 'rd', 'fd2', WBN, WBP)
inv('MSF', 'fd2', 'fmd')
nand2('MSX', 'fmd', 'FSB', 'sbx', 1.0, 1.5, note='STRB = FM delayed AND NOT Fs: once, to the next rising edge')
inv('MSBO', 'sbx', 'STRB', 5.0, 12.0, note='STRB driver: 0.3 pF, 1 ns edges at ss_cold')
nor2('MEO', 'FSB', 'U2', 'EOP', 0.42, 1.0, note='EOP = Fs NOT U2: the period after U2 falls, only after a strobe')

# SPICE folds case: two labels that differ only in case would be one net
seen = {}
for d in devs:
    for net in d[2:5]:
        if seen.setdefault(net.lower(), net) != net:
            raise SystemExit('nets %s and %s differ only in case' % (seen[net.lower()], net))
for pa in pas:
    for net in pa[2:4]:
        if seen.setdefault(net.lower(), net) != net:
            raise SystemExit('nets %s and %s differ only in case' % (seen[net.lower()], net))

# write the schematic
ports = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'CLK'), ('ipin', 'TRIG'), ('ipin', 'RST_N'),
         ('opin', 'ST1'), ('opin', 'DS1'), ('opin', 'ST2'), ('opin', 'DS2'), ('opin', 'IDLE'),
         ('opin', 'STRB'), ('opin', 'DRST'), ('opin', 'EOP'), ('opin', 'SMP')]
HEADER = '''GENERATED by xschem/gen_tatsi_phase.py: edit that script, not this file.
tatsi_phase: timing of the output stage in sized CMOS (nfet_01v8, pfet_01v8_hvt), VDD domain, %d transistors,
 5 res_high_po and 5 cap_mim_m3_1 (the three delays).
CLK 5 MHz, rising edges n*200 ns. Flops sample at the rising edge (master TG on while CLK low, slave while high).
Synchroniser: S1 = TRIG, T = S1, two static flops: each latch, when closed, is a cross-coupled pair.
 The other flops are TG latches refreshed every 100 ns.
State at each rising edge (RST_N low forces the flop outputs as noted):
 U   = T + P1 + P2 (no flop)       DRST = NOT(U + U2)          P1+ = U U1 NOT U2 + P2 T   (0 in reset)
 U1+ = U   (I1 = NOT U1, 1)        U2+ = U1  (0)               P2+ = P1                   (0 in reset)
 IDLE = NOT(U1 U2)   E1 = U1 NOT U2 (DS1 falls one edge before half 1, while ELEC is grounded)
 A trigger seen at edge n: DRST falls at n, SO1 closes at n+1, IDLE falls and half 1 starts at n+2;
 halves alternate each edge;
 after the ST2 half in which T is low, the run ends at edge m: IDLE rises at m+1, DRST at m+2.
Outputs: STk = Pk through 62 kOhm x 50 fF, an inverter and a NOR (0 in reset);
 DSk = NOT(Pk + STk through 62 kOhm x 180 fF) (1 in reset, after STk falls).
 At a handover DSk falls with Pk, STj falls and STk rise 2-5 ns later, DSj rises about 10 ns after STj falls.
 Nothing that reaches tatsi_out moves at a falling CLK edge.
Strobe: c3..c0 count P1 rising edges (TSPC toggle stages, one clock wire each), cleared while IDLE = 1;
 count 11 from 4.0 us after the first P1 edge. Static flag flop F (master FM on while CLK low, 0 in reset):
 FM = c3 c1 c0 + Fs U2, sampled while CLK low: FM rises at the falling edge 4.1 us after RUN rises and falls
 half a period after U2 falls; Fs = FM at each rising edge.
 SMP  = NOT(FM U)             high in reset, idle and a pulse until 4.1 us; rises at edge m, as the run ends,
                              so the holds are back in Cbot before IDLE grounds ELEC
 STRB = FM(through 103 kOhm x 50 fF) NOT Fs    once a pulse, from 2-10 ns after SMP to the next rising edge
 EOP  = Fs NOT U2             one period after DRST rises, only after a pulse whose strobe fired''' % len(devs)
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
    ad = round(w*0.29, 4)
    pd = round(2*(w+0.29), 4)
    L.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s\nL=%g\nW=%g\nnf=1\nmult=1\nad=%g\npd=%g\nas=%g\nps=%g\nnrd=0\nnrs=0\nsa=0\nsb=0\nsd=0\nmodel=%s\nspiceprefix=X}'
             % (kind, x, y, name, l, w, ad, pd, ad, pd, kind))
    if kind == N:
        lp(x+20, y-30, d, 1); lp(x-20, y, g, 0); lp(x+20, y+30, s, 1); lp(x+20, y, b, 1)
    else:
        lp(x+20, y-30, s, 1); lp(x-20, y, g, 0); lp(x+20, y+30, d, 1); lp(x+20, y, b, 1)
    if note:
        L.append('T {%s} %d %d 0 0 0.12 0.12 {}' % (note.replace('{', '(').replace('}', ')'), x-20, y+45))
for j, (name, kind, a, b, w, l, note) in enumerate(pas):
    i = len(devs) + j
    x = -600 + (i % cols) * 260
    y = -1400 + (i // cols) * 200
    if kind == 'R':
        L.append('C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s\nW=%g\nL=%g\nmodel=res_high_po\nspiceprefix=X\nmult=1}'
                 % (x, y, name, w, l))
        lp(x, y-30, a, 1); lp(x, y+30, b, 1); lp(x-20, y, 'VSS', 0)
    else:
        L.append('C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%g L=%g MF=1 spiceprefix=X}'
                 % (x, y, name, w, l))
        lp(x, y-30, a, 1); lp(x, y+30, b, 1)
    if note:
        L.append('T {%s} %d %d 0 0 0.12 0.12 {}' % (note, x-20, y+45))
open(OUT, 'w').write('\n'.join(L) + '\n')
print('transistors', len(devs), 'resistors and capacitors', len(pas))
