#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / 'signoff' / 'hesvar.toml'
LIMITS = ROOT / 'signoff' / 'hesvar.limits.toml'
# print and echo give 'name = value'; a .meas result is padded ('name    =  value') and stays in the log
FIGURE = re.compile(r'^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$')
FAILURE = re.compile(r'^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|'
                     r'unable to open|measure .* failed|failed!$|undefined parameter|is not a valid', re.I)


# the specification's ranges crossed where the locked corners do not reach
CROSSINGS = {
    'ss_cold': {'process': 'ss', 'vdd': 0.665, 'temp': 0, 'res_scale': 1.2, 'cap_scale': 1.2},
    'ff_hot_low_vdd': {'process': 'ff', 'vdd': 0.665, 'temp': 100, 'res_scale': 0.8, 'cap_scale': 0.8},
    'ss_passives_low': {'process': 'ss', 'vdd': 0.665, 'temp': 100, 'res_scale': 0.8, 'cap_scale': 0.8},
    'ff_passives_high': {'process': 'ff', 'vdd': 0.735, 'temp': 0, 'res_scale': 1.2, 'cap_scale': 1.2},
}


class DeckError(Exception):
    pass


def read_toml(path):
    with open(path, 'rb') as handle:
        return tomllib.load(handle)


def corner_table(name):
    corners = {entry['name']: entry for entry in read_toml(LIMITS).get('corner', [])}
    if name not in corners:
        raise DeckError(f'{LIMITS.name} has no corner {name} (it has {", ".join(corners) or "none"})')
    return corners[name]


def crossing_table(name):
    if name not in CROSSINGS:
        raise DeckError(f'no crossing {name} (there are {", ".join(CROSSINGS)})')
    crossing = CROSSINGS[name]
    # the other parameters, wire loads among them, are those of the locked corner with the same devices
    locked = corner_table(crossing['process'])
    params = {**locked.get('params', {}), 'res_scale': crossing['res_scale'], 'cap_scale': crossing['cap_scale']}
    return {'name': name, 'process': crossing['process'], 'vdd': crossing['vdd'], 'temp': crossing['temp'],
            'params': params}


def cell_table():
    return {entry['name'].lower(): (ROOT / entry['schematic']).resolve() for entry in read_toml(CONFIG).get('cell', [])}


def pdk_root():
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise DeckError('PDK_ROOT is not set, so the models cannot be found')
    return Path(root)


def instantiated(text):
    names = set()
    for line in text.replace('\n+', ' ').splitlines():
        if line[:1].lower() == 'x':
            words = re.split(r'(?i)\s+(?:params:|\S+\s*=)', line)[0].split()
            if len(words) > 1:
                names.add(words[-1].lower())
    return names


def deck_body(deck, corner_params, cells):
    lines = deck.read_text().splitlines()
    if not lines:
        raise DeckError(f'{deck} is empty')
    title, body, texts = lines[0], [], []
    for number, line in enumerate(lines[1:], start=2):
        where = f'{deck}:{number}'
        words = line.split()
        first = words[0].lower() if words else ''
        if first.startswith('.inc') or first == '.lib':
            if first == '.lib' or len(words) < 2:
                raise DeckError(f'{where}: only .include FILE is allowed, the corner supplies the models')
            name = words[1].strip('"\'').replace('$ROOT', str(ROOT))
            if '/models/' in name or name.endswith('.pm'):
                raise DeckError(f'{where}: the deck loads a model file, which the corner supplies')
            path = Path(name) if Path(name).is_absolute() else deck.parent / name
            if not path.exists():
                path = ROOT / name
            if not path.exists():
                raise DeckError(f'{where}: no file {name}')
            # a cell's own schematic is supplied with the other cells below
            if path.resolve() not in cells.values():
                body.append(f'.include {path.resolve()}')
                texts.append(path.read_text())
        elif first == '.temp':
            raise DeckError(f'{where}: the deck sets its own temperature, which the corner supplies')
        elif first == '.param':
            names = re.findall(r'([A-Za-z_]\w*)\s*=', line)
            if owned := [name for name in names if name.lower() in corner_params]:
                raise DeckError(f'{where}: the deck sets {", ".join(owned)}, which the corner supplies')
            body.append(line)
        elif first == '.subckt' and len(words) > 1 and words[1].lower() in cells:
            raise DeckError(f'{where}: the deck defines the cell {words[1]}, whose schematic is {cells[words[1].lower()].name}')
        else:
            body.append(line)
    return title, body, texts


def reached_cells(texts, cells):
    reached, todo = [], sorted(set().union(*map(instantiated, texts)) & cells.keys())
    while todo:
        name = todo.pop(0)
        if name not in reached:
            reached.append(name)
            todo += sorted(instantiated(cells[name].read_text()) & cells.keys())
    return [cells[name] for name in reached]


def build(deck, corner, wire_scale, temp=None):
    temp = corner['temp'] if temp is None else temp
    params = {'vdd': corner['vdd'], **corner.get('params', {})}
    if wire_scale is not None:
        params['wire_scale'] = wire_scale
    cells = cell_table()
    title, body, texts = deck_body(deck, {name.lower() for name in params}, cells)
    models = pdk_root() / 'asap7' / 'models' / 'ngspice' / f'7nm_{corner["process"].upper()}.pm'
    if not models.exists():
        raise DeckError(f'no model file {models}')
    header = [
        title,
        f'* {deck.name} at {corner["name"]} ({corner["process"]} devices), {params["vdd"]} V, {temp} C, '
        f'res_scale {params.get("res_scale")}, cap_scale {params.get("cap_scale")}, wire_scale {params.get("wire_scale")}',
        f'.include {models}',
        '.option seed=1',
        f'.temp {temp}',
        *(f'.param {name}={value}' for name, value in params.items()),
        *(f'.include {path}' for path in reached_cells(['\n'.join(body), *texts], cells)),
    ]
    return '\n'.join(header + body) + '\n'


def spiceinit():
    osdi = pdk_root() / 'asap7' / 'models' / 'osdi' / 'bsimcmg.osdi'
    if not osdi.exists():
        raise DeckError(f'no OSDI model {osdi}')
    return '\n'.join(['set num_threads=1', 'set ng_nomodcheck', 'set norefvalue', 'set numdgt=10', f'osdi {osdi}']) + '\n'


def figures(log):
    return [(match[1], match[2]) for line in log.splitlines() if (match := FIGURE.match(line))]


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def run_post(command, run_dir):
    done = subprocess.run(['bash', '-e', '-o', 'pipefail', '-c', command.replace('{dir}', str(run_dir))], cwd=ROOT,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors='replace')
    (run_dir / 'post.log').write_text(done.stdout)
    if done.returncode != 0:
        raise DeckError(f'the post command exited with {done.returncode}; see {run_dir / "post.log"}')
    return figures(done.stdout)


def run(deck, corner, run_dir, wire_scale=None, temp=None, post=None):
    run_dir.mkdir(parents=True, exist_ok=True)
    for name in ('run.sp', 'run.log', 'post.log', 'figures.txt'):
        (run_dir / name).unlink(missing_ok=True)
    (run_dir / '.spiceinit').write_text(spiceinit())
    (run_dir / 'run.sp').write_text(build(deck, corner, wire_scale, temp))

    environment = os.environ | {'SPICE_USERINIT_DIR': str(run_dir), 'OMP_NUM_THREADS': '1'}
    done = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=run_dir, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors='replace')
    (run_dir / 'run.log').write_text(done.stdout)
    if done.returncode != 0:
        raise DeckError(f'ngspice exited with {done.returncode}; see {run_dir / "run.log"}')
    if problems := failures(done.stdout):
        raise DeckError(f'{problems[0]} (and {len(problems) - 1} more); see {run_dir / "run.log"}')

    found = figures(done.stdout)
    if post:
        found += run_post(post, run_dir)
    if not found:
        raise DeckError(f'the deck printed no figures; see {run_dir / "run.log"}')
    lines = [f'{name} = {value}' for name, value in found]
    (run_dir / 'figures.txt').write_text('\n'.join(lines) + '\n')
    return lines


def main():
    parser = argparse.ArgumentParser(description='Run a design deck at a corner of the specification.')
    parser.add_argument('deck', type=Path)
    where = parser.add_mutually_exclusive_group(required=True)
    where.add_argument('--corner', choices=['tt', 'ss', 'ff'])
    where.add_argument('--crossing', help=f'one of {", ".join(CROSSINGS)}')
    parser.add_argument('--wire-scale', type=float)
    parser.add_argument('--temp', type=float)
    parser.add_argument('--run-dir', type=Path, required=True)
    parser.add_argument('--post', help='shell command run from the project root after the deck; {dir} is the run folder')
    args = parser.parse_args()
    wire_scale = None if args.wire_scale is None else f'{args.wire_scale:g}'
    temp = None if args.temp is None else f'{args.temp:g}'
    try:
        corner = crossing_table(args.crossing) if args.crossing else corner_table(args.corner)
        lines = run(args.deck.resolve(), corner, args.run_dir.resolve(), wire_scale, temp, args.post)
    except (DeckError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f'run_deck: {args.deck}: {error}', file=sys.stderr)
        return 1
    print('\n'.join(lines))
    return 0


if __name__ == '__main__':
    sys.exit(main())
