#!/usr/bin/env python3
import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import flow_reports as reports

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / 'flow/config.mk'
CORNERS = {'slow': 'SLOW_LIB_FILES', 'fast': 'FAST_LIB_FILES'}
VARIABLES = ['RESULTS_DIR', 'LOG_DIR', 'PLATFORM_DIR', 'RCX_RULES', *CORNERS.values()]

# make target, database and SDC, and parasitics of each stage the flow can stop after
STAGES = {
    'cts': ('cts', '4_cts', 'placement'),
    'grt': ('grt', '5_1_grt', 'global_routing'),
    'route': ('finish', '6_final', 'extracted'),
}

# routed extraction as in the stock final report; the SPEF is read back because extraction alone does not
# reach the timer
CORNER_TIMING = '''\
foreach library $::env(TIMING_LIBRARIES) {
  read_liberty $library
}
read_db $::env(TIMING_DATABASE)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

if {$::env(TIMING_PARASITICS) == "extracted"} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(TIMING_RCX)
  write_spef $::env(TIMING_SPEF)
  read_spef $::env(TIMING_SPEF)
} else {
  source $::env(TIMING_RC)
  if {$::env(TIMING_PARASITICS) == "global_routing" && ![grt::have_routes]} {
    error "the database holds no global routes"
  }
  estimate_parasitics -$::env(TIMING_PARASITICS)
}

set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if {[[$instance getMaster] getType] == "CORE"} {
    incr cells
  }
}
puts "logic cells $cells"

report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
'''


def fail(message):
    print(f'flow: {message}', file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd, env=None):
    with open(log, 'w') as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors='replace').splitlines()[-20:]
        print('\n'.join(tail), file=sys.stderr)
        fail(f'{" ".join(map(str, command[:2]))} ... failed ({result.returncode}), see {log}')
    return log.read_text(errors='replace')


def read(path):
    if not path.is_file():
        fail(f'{path} is missing')
    return path.read_text(errors='replace')


def main():
    parser = argparse.ArgumentParser(description='ORFS flow of rx_logic on ASAP7 and its timing at the slow and fast corners')
    parser.add_argument('--work', type=Path, default=ROOT / 'build/flow', help='WORK_HOME, emptied first')
    parser.add_argument('--png', type=Path, help='also draw the routed layout into this PNG')
    parser.add_argument('--stop', choices=STAGES, default='route',
                        help='last stage, timed on estimated parasitics before routing')
    args = parser.parse_args()
    if args.png and args.stop != 'route':
        parser.error('--png needs the routed layout')
    target, stage, parasitics = STAGES[args.stop]

    flow_home = os.environ.get('FLOW_HOME')
    if not flow_home or not (Path(flow_home) / 'Makefile').is_file():
        fail('FLOW_HOME does not name an OpenROAD-flow-scripts flow folder')
    for tool in ('make', 'openroad'):
        if not shutil.which(tool):
            fail(f'{tool} is not installed')

    work = args.work.resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    # the flow runs from its own folder, so that nothing a tool leaves behind lands in FLOW_HOME
    make = ['make', f'--file={flow_home}/Makefile', f'DESIGN_CONFIG={CONFIG}', f'WORK_HOME={work}', 'NUM_CORES=1']

    # stock flow
    run([*make, target], work / 'flow.log', work)
    printed = run([*make, *(f'print-{name}' for name in VARIABLES)], work / 'variables.log', work)
    try:
        variables = reports.make_variables(printed, VARIABLES)
    except reports.ReportError as error:
        fail(error)
    results = Path(variables['RESULTS_DIR'][0])
    logs = Path(variables['LOG_DIR'][0])
    database = results / f'{stage}.odb'
    sdc = results / f'{stage}.sdc'
    for path in (database, sdc):
        read(path)
    if 'set_timing_derate' not in read(sdc):
        fail(f'{sdc} has lost the timing derate')

    # each corner in its own session
    script = work / 'corner_timing.tcl'
    script.write_text(CORNER_TIMING)
    setup, hold = {}, {}
    for corner, libraries in CORNERS.items():
        folder = work / f'timing_{corner}'
        folder.mkdir()
        env = dict(os.environ, TIMING_LIBRARIES=' '.join(variables[libraries]), TIMING_DATABASE=str(database),
                   TIMING_SDC=str(sdc), TIMING_PARASITICS=parasitics, TIMING_RCX=variables['RCX_RULES'][0],
                   TIMING_RC=str(Path(variables['PLATFORM_DIR'][0]) / 'setRC.tcl'),
                   TIMING_SPEF=str(folder / f'{stage}.spef'))
        text = run(['openroad', '-exit', '-no_init', '-no_splash', '-threads', '1', str(script)],
                   folder / 'timing.log', folder, env)
        try:
            slacks = reports.worst_slacks_ns(text)
            cells = reports.logic_cells(text)
        except reports.ReportError as error:
            fail(f'{corner} corner: {error}')
        setup[corner], hold[corner] = slacks['setup'], slacks['hold']

    try:
        if args.stop == 'route':
            violations = reports.route_violations(read(logs / '5_2_route.json'), read(logs / '5_2_route.log'))
        worst_setup = reports.worst(setup)[0]
        worst_hold = reports.worst(hold)[0]
    except reports.ReportError as error:
        fail(error)

    if args.png:
        python = os.environ.get('PYTHON_EXE', 'python3')
        run([python, str(ROOT / 'flow/layout_png.py'), str(results / '6_final.gds'), str(args.png)],
            work / 'layout_png.log', ROOT)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner in CORNERS:
        print(f'setup_slack_{corner}_ns = {setup[corner]:.4f}')
        print(f'hold_slack_{corner}_ns = {hold[corner]:.4f}')
    print(f'cells = {cells}')
    print(f'flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}')
    print(f'setup_slack_ns = {worst_setup:.4f}')
    print(f'hold_slack_ns = {worst_hold:.4f}')
    if args.stop == 'route':
        print(f'route_violations = {violations}')


if __name__ == '__main__':
    main()
