"""Shared plumbing of the project's command benches (the model bench, the noise bench).

signoff runs a command bench from the project's root with the corner's header and the cells' netlist
in $SIGNOFF_HEADER and $SIGNOFF_NETLIST and a run folder in $SIGNOFF_DIR. Each bench writes its
decks there from the corner's header, the cells and a deck's body, and runs each with ngspice: this
module holds those steps, the run folder's .spiceinit, and the 'name = number' figures of a log.
"""
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
FIG = re.compile(r'^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$')


def figures(text):
    """the 'name = number' lines of an ngspice log"""
    out = {}
    for line in text.splitlines():
        m = FIG.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def spiceinit(folder):
    """the kit's ngspice start-up for the run folder: one thread, the OSDI models, the project's paths"""
    pdk = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'ngspice')
    lines = ['set num_threads=1', 'set ng_nomodcheck', 'set norefvalue', 'set numdgt=10']
    lines += [f"osdi {pdk}/osdi/{m}.osdi" for m in ('mosvar', 'psp103', 'psp103_nqs', 'r3_cmc')]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' '{ROOT}/cells' )"]
    with open(os.path.join(folder, '.spiceinit'), 'w') as f:
        f.write('\n'.join(lines) + '\n')


def write_deck(path, title, header, netlist, body, names=None, params=None):
    """title, the corner's header, the cells, then a bench deck's body with $ROOT set (its first line,
    the deck's title, dropped), each of names' keys replaced by its value; with params, .param lines
    after the body (so that they override the deck's defaults) and a new .end"""
    with open(header) as f:
        head = f.read()
    text = body.split('\n', 1)[1].replace('$ROOT', ROOT)
    for a, b in (names or {}).items():
        text = text.replace(a, b)
    if params is not None:
        text = re.sub(r'^\.end\s*$', '', text.rstrip(), flags=re.M | re.I)
        text += '\n' + ''.join(f".param {k} = {v:.10g}\n" for k, v in params.items()) + '.end\n'
    with open(path, 'w') as f:
        f.write(f"* {title}\n{head}\n.include {netlist}\n{text}")


def ngspice(folder, name, bench):
    """run a deck in its folder: (its figures, its CPU time: user + system); a failed run, or an
    'Error' line in its log, exits non-zero with the bench's name"""
    t0 = os.times()
    r = subprocess.run(['ngspice', '-b', name], cwd=folder, capture_output=True, text=True)
    t1 = os.times()
    log = r.stdout + r.stderr
    with open(os.path.join(folder, name + '.log'), 'w') as f:
        f.write(log)
    if r.returncode != 0 or re.search(r'^\s*Error', log, re.M):
        sys.exit(f"{bench}: {name} failed (see {folder}/{name}.log)")
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    return figures(r.stdout), cpu
