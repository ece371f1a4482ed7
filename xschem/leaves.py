#!/usr/bin/env python3
"""Types out the leaf schematics and symbols of safegain from the device tables below.

The .sch and .sym files in this folder are generated: edit the tables here and rerun
`python3 xschem/leaves.py`, then `make netlists`.
"""
import math
import pathlib

HERE = pathlib.Path(__file__).resolve().parent

FET_PROPS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" '
             'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" '
             'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X')

PINS = {
    'nfet_01v8': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pfet_01v8': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    'res_high_po': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'cap_mim_m3_1': {'c0': (0, -30), 'c1': (0, 30)},
    'capa': {'p': (0, -30), 'm': (0, 30)},
}


def fet(kind, name, w, l, nf, d, g, s, b, note):
    props = f'name={name} W={w} L={l} nf={nf} model={kind} {FET_PROPS}'
    return (f'sky130_fd_pr/{kind}.sym', kind, props, {'D': d, 'G': g, 'S': s, 'B': b}, note)


def nfet(*args):
    return fet('nfet_01v8', *args)


def pfet(*args):
    return fet('pfet_01v8', *args)


def res(name, w, l, p, m, b, note):
    props = f'name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1'
    return ('sky130_fd_pr/res_high_po.sym', 'res_high_po', props, {'P': p, 'M': m, 'B': b}, note)


def parallel(prefix, count, w, l, a, b, note):
    return [res(f'{prefix}{k}', w, l, a, b, 'vss', note if k == 1 else '') for k in range(1, count + 1)]


def damped_decap(name, farads, supply, node, prefix, note, units, count=4, width=30):
    return [mim(name, farads, supply, node, note, units=units),
            *parallel(prefix, count, width, 1, node, 'vss', f'{count} in parallel')]


def mim(name, farads, top, bottom, note, units=1):
    side = round(math.sqrt(farads / units / 2e-15), 2)
    props = f'name={name} W={side} L={side} MF={units} model=cap_mim_m3_1 spiceprefix=X'
    return ('sky130_fd_pr/cap_mim_m3_1.sym', 'cap_mim_m3_1', props, {'c0': top, 'c1': bottom}, note)


def wire_load(name, farads, net, note):
    props = f'name={name} m=1 value={farads * 1e15:g}f footprint=1206 device="estimated wire load"'
    return ('devices/capa.sym', 'capa', props, {'p': net, 'm': 'vss'}, note)


CELLS = {
    'lna_match': {
        'ports': [('rfin', 'iopin'), ('in', 'iopin'), ('vss', 'iopin')],
        'devices': [
            mim('Cdc', 4e-12, 'rfin', 'in', 'dc block, 16 ohm at 2.44 GHz, tuned into the match', units=3),
            mim('C1', 0.45e-12, 'in', 'vss', 'pad arm of the pi, holds 0.3 pF of pad and esd'),
        ],
    },
    'lna_core': {
        'ports': [('gate', 'iopin'), ('source', 'iopin'), ('drain', 'iopin'), ('iref', 'iopin'),
                  ('low_gain', 'ipin'), ('vdd', 'iopin'), ('vss', 'iopin')],
        'devices': [
            nfet('M1', 268, 0.26, 134, 'x', 'gate', 'source', 'vss',
                 '2 um fingers, 16.75 x MB, L = 0.26 contacts both gate ends'),
            mim('Cex', 0.04e-12, 'gate', 'source', 'second arm of the pi with Cgs and the gate wiring'),
            nfet('M2', 60, 0.15, 30, 'drain', 'g2', 'x', 'vss', 'main cascode'),
            nfet('M3', 240, 0.15, 120, 'vdd', 'g3', 'x', 'vss', '4 x M2, keeps 1/5 of the signal in M2'),
            nfet('MB', 16, 0.26, 8, 'iref', 'iref', 'vss', 'vss', 'replica of 8 M1 fingers'),
            res('Rg', 0.69, 60, 'iref', 'gate', 'vss', '29 kohm, under 0.1 dB at the gate'),
            mim('Cb', 0.8e-12, 'iref', 'vss', 'keeps MB noise off the gate'),
            res('R2', 0.69, 10, 'vdd', 'g2', 'vss', 'M2 gate stays grounded at rf'),
            mim('C2', 1.8e-12, 'g2', 'vss', 'M2 gate decoupling'),
            res('Rq', 5.73, 6, 'drain', 'vdd', 'vss', '410 ohm de-Q, sets gain and damps the follower'),
            mim('Ct', 0.4e-12, 'drain', 'vdd', 'tunes Ld to 2.44 GHz'),
            nfet('Mi1n', 1, 0.15, 1, 'nlg', 'low_gain', 'vss', 'vss', 'mode inverter'),
            pfet('Mi1p', 2, 0.15, 1, 'nlg', 'low_gain', 'vdd', 'vdd', 'mode inverter'),
            nfet('Mi2n', 1, 0.15, 1, 'lgb', 'nlg', 'vss', 'vss', 'regenerates the pin on vdd'),
            pfet('Mi2p', 4, 0.15, 2, 'lgb', 'nlg', 'vdd', 'vdd', 'drives C3 through R3'),
            res('R3', 0.69, 5, 'lgb', 'g3', 'vss', 'with C3 and Mi2p, 7 ns, under 20 ns at every corner'),
            mim('C3', 1.8e-12, 'g3', 'vss', 'M3 gate decoupling'),
            pfet('Msh', 160, 0.15, 80, 'shd', 'nlg', 'vdd', 'vdd', '17 ohm on, small beside Rsh'),
            *parallel('Rsh', 4, 5.73, 1.2, 'drain', 'shd', 'four in parallel, 33 ohm'),
        ],
    },
    'lna_decap': {
        'ports': [('vdd', 'iopin'), ('vss', 'iopin')],
        'devices': [
            mim('Cdec', 39.6e-12, 'vdd', 'vss', '22 units of 30 um', units=22),
            *damped_decap('Cdd', 59.4e-12, 'vdd', 'dmp', 'Rdd', 'damps the supply feed near 0.7 GHz',
                          units=33, count=16, width=5.73),
        ],
    },
    'lna_buffer': {
        'ports': [('drain', 'iopin'), ('iref', 'iopin'), ('rfout', 'iopin'), ('vdd_buf', 'iopin'),
                  ('vss', 'iopin')],
        'devices': [
            nfet('MF', 80, 0.15, 40, 'vdd_buf', 'drain', 'src', 'vss', 'follower, 15 mS'),
            nfet('MS', 128, 0.26, 64, 'src', 'gs', 'vss', 'vss', '8 x MB, 1.2 mA'),
            res('Rf', 0.69, 50, 'iref', 'gs', 'vss', 'sink gate filter'),
            mim('Cf', 0.2e-12, 'gs', 'vss', 'sink gate filter'),
            mim('Cout', 5e-12, 'src', 'rfout', '13 ohm at 2.44 GHz', units=3),
            mim('Cdecb', 10e-12, 'vdd_buf', 'vss', 'follower drain decoupling', units=6),
            *damped_decap('Cbd', 20e-12, 'vdd_buf', 'dmpb', 'Rbd', 'damps the supply feed near 0.9 GHz',
                          units=12, count=8, width=5.73),
            wire_load('Cw1', 20e-15, 'drain', 'estimated wire load, follower gate'),
            wire_load('Cw2', 20e-15, 'src', 'estimated wire load, follower source'),
        ],
    },
}

HEADER = 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n'


def schematic(cell, spec):
    lines = [HEADER.rstrip('\n'),
             f'T {{generated by xschem/leaves.py, edit the table there}} -40 -160 0 0 0.3 0.3 {{}}']
    for row, (port, kind) in enumerate(spec['ports']):
        lines.append(f'C {{devices/{kind}.sym}} -40 {-100 + 20 * row} 0 0 {{name=p{row + 1} lab={port}}}')

    columns = 4
    for index, (symbol, kind, props, nets, note) in enumerate(spec['devices']):
        x = 200 + 380 * (index % columns)
        y = 0 + 200 * (index // columns)
        lines.append(f'C {{{symbol}}} {x} {y} 0 0 {{{props}}}')
        for label, (dx, dy) in PINS[kind].items():
            flip = 0 if dx < 0 else 1
            lines.append(f'C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} '
                         f'{{name=l{index}_{label} sig_type=std_logic lab={nets[label]}}}')
        if note:
            lines.append(f'T {{{note}}} {x - 40} {y + 60} 0 0 0.2 0.2 {{}}')
    return '\n'.join(lines) + '\n'


def symbol(cell, spec):
    ports = [p for p, _ in spec['ports']]
    height = 20 * (len(ports) + 1)
    lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}',
             f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}',
             'V {}', 'S {}', 'E {}',
             f'B 4 -60 -20 60 {height - 20} {{}}',
             f'T {{@symname}} -50 -40 0 0 0.3 0.3 {{}}',
             f'T {{@name}} -50 {height - 15} 0 0 0.2 0.2 {{}}']
    for row, (port, kind) in enumerate(spec['ports']):
        y = 20 * row
        direction = {'ipin': 'in', 'opin': 'out', 'iopin': 'inout'}[kind]
        lines.append(f'L 7 -80 {y} -60 {y} {{}}')
        lines.append(f'B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir={direction}}}')
        lines.append(f'T {{{port}}} -55 {y - 6} 0 0 0.2 0.2 {{}}')
    return '\n'.join(lines) + '\n'


def main():
    for cell, spec in CELLS.items():
        (HERE / f'{cell}.sch').write_text(schematic(cell, spec))
        (HERE / f'{cell}.sym').write_text(symbol(cell, spec))


if __name__ == '__main__':
    main()
