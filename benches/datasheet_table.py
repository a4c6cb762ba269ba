"""Datasheet table of every row from the run folders of one signoff run"""

import argparse
import itertools
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
BOTH = "schematic, extracted array and switch array"
SOURCES = {"transfer": BOTH, "step": BOTH, "ripple": BOTH, "sine": BOTH,
           "model": "model", "logic": "RTL in Icarus", "flow": "OpenROAD flow",
           "threshold": "schematic, extracted array", "open_output": BOTH,
           "power_up": BOTH, "wake": BOTH, "standby": BOTH, "dvdd_absent": BOTH}
FIGURE_SOURCES = {"transfer.model_inl_error_lsb": "model against the schematic, extracted array and switch array"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")


class TableError(RuntimeError):
    """A row whose figures cannot be read."""


def rows(config):
    """The configuration's rows with their included ones, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    if "include" in data:
        found += rows(ROOT / data["include"])
    return found + data.get("spec", [])


def figures(folder):
    """Every 'name = number' line of a run folder's logs."""
    values = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            found = FIGURE_LINE.match(line)
            if found:
                try:
                    values[found[1]] = float(found[2])
                except ValueError:
                    continue
    return values


def settings(at):
    """Each combination of a row's at values, a list standing for every one of its values."""
    at = at or {}
    names = sorted(at)
    choices = [value if isinstance(value, list) else [value] for value in (at[name] for name in names)]
    return [dict(zip(names, combination)) for combination in itertools.product(*choices)]


def folder_name(corner, at):
    return corner + "".join(f"_{name}_{value:g}" if isinstance(value, (int, float)) else f"_{name}_{value}"
                            for name, value in sorted((at or {}).items()))


def worst(values, row):
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    return max(values, key=lambda value: abs(value))


def limit_text(row):
    if row.get("stretch") and "min" not in row and "max" not in row:
        return "printed only"
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return (" and ".join(parts)) + (" (stretch)" if row.get("stretch") else "")


def number(value):
    return f"{value:.4g}"


def table(runs, config):
    lines = ["| Row | Limit | Unit | tt | slow | fast | Mismatch range | From |", "|---|---|---|---|---|---|---|---|"]
    for listed in rows(config):
        for at in settings(listed.get("at")):
            lines.append(line(runs, dict(listed, at=at)))
    return "\n".join(lines)


def line(runs, row):
    """The table line of one row at one setting of its at values."""
    bench, name = row["figure"].split(".")
    folders = runs / bench
    if not folders.is_dir():
        raise TableError(f"row {row['name']}: no run folder {folders}")
    corners = row.get("corners", list(CORNERS))
    cells, spread = {}, []
    subfolders = sorted(path for path in folders.iterdir() if path.is_dir())
    if len(subfolders) == 1 and subfolders[0].name not in CORNERS:
        # a bench with no corners runs once
        values = figures(subfolders[0])
        if name not in values:
            raise TableError(f"row {row['name']}: {subfolders[0]} printed no {name}")
        cells = {corner: values[name] for corner in corners}
    else:
        for corner in corners:
            plain = folders / folder_name(corner, row.get("at"))
            samples = sorted(folders.glob(f"{corner}_sample_*")) if row.get("samples") else []
            found = [figures(path)[name] for path in samples if name in figures(path)]
            if len(found) != len(samples):
                raise TableError(f"row {row['name']}: a sample at {corner} printed no {name}")
            spread += found
            if found:
                cells[corner] = worst(found, row)
            elif plain.is_dir() and name in figures(plain):
                cells[corner] = figures(plain)[name]
            else:
                raise TableError(f"row {row['name']}: no figure {name} at {corner}")
    where = f" at {', '.join(f'{key} {value:g}' for key, value in row['at'].items())}" if row.get("at") else ""
    span = f"{number(min(spread))} to {number(max(spread))}" if spread else ""
    values = [number(cells[corner]) if corner in cells else "" for corner in CORNERS]
    return (f"| {row['name']}{where} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(values)
            + f" | {span} | {FIGURE_SOURCES.get(row['figure'], SOURCES.get(bench, bench))} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of rows from a signoff run's folders.")
    parser.add_argument("runs", type=Path, help="the run's spec folder, for example build/signoff/ampexcite/spec")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/ampexcite.toml")
    args = parser.parse_args(argv)
    print(table(args.runs, args.config))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet table failed: {error}", file=sys.stderr)
        sys.exit(1)
