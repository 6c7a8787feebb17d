"""Model check of every kit device shape that the rows simulate, a signoff command bench.

signoff's .spiceinit sets ng_nomodcheck, so a device whose model parameters the kit's BSIM
check refuses (Pclm < 0, say) runs silently in every row.  This bench gives each distinct shape
(model with its w, l, nf, or area and perimeter) of the netlists one .op at the corner, alone in
its own deck, in ngspice without that line: once with signoff's settings (ngbehavior=hsa, which
bins a multi-finger device by its finger width) and once in ngspice's own compatibility mode
(which bins it by its total width, as a user's plain ngspice would).

Prints shapes = N and refused = N, and names each shape refused; exits non-zero when a deck
fails for any other reason.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_PREFIX = "sky130_fd_pr__"
WORKERS = 4

# instance parameters that size junctions or repeat a device, not its model
NOT_SHAPE = {"ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "m", "mult"}

# the kit's model refusing an instance
REFUSAL_MARKS = ("Fatal", "could not find a valid modelname", "Cannot compute substitute",
                 "parameter checking")
# any other failure of a deck
FAILURE_MARKS = ("Error", "error:", "aborted", "singular", "Timestep too small")
DONE_MARK = "devices_op_done"


class NetlistError(ValueError):
    """A kit instance whose parameters can't be read."""


def logical_lines(text):
    """The netlist's lines with '+' continuations joined and comments removed."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            out[-1] += " " + stripped[1:].strip()
        else:
            out.append(stripped)
    return out


def _number(text, scope):
    """A parameter's value: a number with an optional SPICE suffix, or {expr} over scope."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        try:
            return float(eval(text[1:-1], {"__builtins__": {}}, dict(scope)))  # noqa: S307
        except Exception as exc:
            raise NetlistError(f"can't evaluate {text}: {exc}") from exc
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise NetlistError(f"unknown suffix in {text!r}")
    return float(match.group(1)) * scale[suffix]


def _key_values(tokens, scope):
    values = {}
    for token in tokens:
        if "=" not in token:
            raise NetlistError(f"expected key=value, got {token!r}")
        key, value = token.split("=", 1)
        values[key.lower()] = _number(value, scope)
    return values


def instances(text):
    """[(model, nodes, params)] of every kit instance in a netlist's text.  {expr} parameters
    are evaluated over the file's .param lines and the enclosing .subckt's defaults."""
    lines = logical_lines(text)
    global_scope = {}
    for line in lines:
        if line.lower().startswith(".param"):
            # a bench's .param may be an expression that no kit instance uses: keep the numbers
            for token in _tokens(line)[1:]:
                try:
                    global_scope.update(_key_values([token], global_scope))
                except NetlistError:
                    pass
    found = []
    scope = dict(global_scope)
    for line in lines:
        tokens = _tokens(line)
        head = tokens[0].lower()
        if head == ".subckt":
            defaults = [t for t in tokens[2:] if "=" in t]
            scope = dict(global_scope)
            scope.update(_key_values(defaults, scope))
        elif head == ".ends":
            scope = dict(global_scope)
        elif head[0] == "x":
            models = [i for i, t in enumerate(tokens) if t.lower().startswith(KIT_PREFIX)]
            if not models:
                continue
            i = models[0]
            if i < 2:
                raise NetlistError(f"kit instance without nodes: {line!r}")
            found.append((tokens[i], tokens[1:i], _key_values(tokens[i + 1:], scope)))
    return found


def _tokens(line):
    """Split a line, keeping 'key = value' and '{a + b}' together as one token."""
    line = re.sub(r"\s*=\s*", "=", line)
    tokens, depth, current = [], 0, ""
    for ch in line:
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        if ch.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += ch
    if depth != 0:
        raise NetlistError(f"unbalanced braces: {line!r}")
    if current:
        tokens.append(current)
    return tokens


def shape_key(model, nodes, params):
    """What tells one shape from another: the model, its node count and its sizing."""
    sizing = tuple(sorted((k, round(v, 12)) for k, v in params.items() if k not in NOT_SHAPE))
    return (model.lower(), len(nodes), sizing)


def shapes(texts):
    """{shape key: (model, nodes, params) of its first instance} over several netlists."""
    out = {}
    for text in texts:
        for model, nodes, params in instances(text):
            out.setdefault(shape_key(model, nodes, params), (model, nodes, params))
    return out


def label(key):
    """A shape's name for the log, with no '=' (signoff reads 'name = number' lines)."""
    model, _, sizing = key
    return " ".join([model.replace(KIT_PREFIX, "")] + [f"{k} {v:g}" for k, v in sizing])


def bias(model, count):
    """Nodes for a shape's .op: an NMOS and every two- or three-terminal device from mid-supply
    to VSS (diodes reverse-biased), a PMOS from VDD."""
    if count == 4:
        return ["nmid", "nmid", "nvdd", "nvdd"] if "pfet" in model.lower() else \
               ["nmid", "nmid", "0", "0"]
    if count == 3:
        return ["nmid", "0", "0"]
    if count == 2:
        return ["0", "nmid"]
    raise NetlistError(f"{model} with {count} nodes: no bias for it")


def deck(header, model, nodes, params):
    args = " ".join(f"{k}={v:.12g}" for k, v in params.items())
    return "\n".join([
        f"* model check of {model}",
        f".include {header}",
        "VDDN nvdd 0 {vdd}",
        "VMID nmid 0 {vdd/2}",
        f"XDUT {' '.join(bias(model, len(nodes)))} {model} {args}",
        ".control",
        "op",
        f"echo {DONE_MARK}",
        ".endc",
        ".end",
    ]) + "\n"


def verdict(log_text, returncode):
    """'ok', 'refused' or 'failed' for one deck's log."""
    if any(m in log_text for m in REFUSAL_MARKS):
        return "refused"
    if returncode != 0 or DONE_MARK not in log_text or any(m in log_text for m in FAILURE_MARKS):
        return "failed"
    return "ok"


def settings(init_text):
    """{setting: .spiceinit text}: signoff's lines less ng_nomodcheck, and the same in ngspice's
    own compatibility mode."""
    lines = [ln for ln in init_text.splitlines() if "ng_nomodcheck" not in ln]
    if not any(ln.strip() for ln in lines):
        raise ValueError("signoff's .spiceinit is empty")
    plain = [ln for ln in lines if "ngbehavior" not in ln]
    return {"signoff": "\n".join(lines) + "\n", "plain": "\n".join(plain) + "\n"}


def _run(folder, stem):
    log = folder / f"{stem}.log"
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with log.open("w") as fh:
        res = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, stdout=fh,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env,
                             timeout=120)
    return verdict(log.read_text(), res.returncode), log


def main():
    rundir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    init = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    sources = [netlist] + sorted((ROOT / "spice").glob("*.spice")) \
        + sorted((ROOT / "bench").glob("*.sp"))
    try:
        found = shapes(p.read_text() for p in sources)
        modes = settings(init.read_text())
    except (OSError, ValueError) as exc:
        print(f"devices: {exc}", file=sys.stderr)
        return 1
    if not found:
        print("devices: no kit instance found", file=sys.stderr)
        return 1

    jobs = []
    for mode, init_text in modes.items():
        folder = rundir / f"devices_{mode}"
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(init_text)
        for n, (key, (model, nodes, params)) in enumerate(sorted(found.items())):
            stem = f"shape{n:03d}"
            (folder / f"{stem}.sp").write_text(deck(header, model, nodes, params))
            jobs.append((mode, key, folder, stem))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda j: _run(j[2], j[3]), jobs))

    refused, failed = set(), []
    for (mode, key, _, _), (state, log) in zip(jobs, results):
        if state == "refused":
            refused.add(key)
            print(f"devices: refused ({mode}): {label(key)}; see {log}")
        elif state == "failed":
            failed.append(f"{label(key)} ({mode}): see {log}")
    if failed:
        print("devices: decks failed\n" + "\n".join(failed), file=sys.stderr)
        return 1
    print(f"shapes = {len(found)}")
    print(f"refused = {len(refused)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
