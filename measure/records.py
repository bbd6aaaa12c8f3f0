"""Figures and row verdicts read back from runs."""
import math
import pathlib
import re
import tomllib

from .table import MeasureError, read_text

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<status>met|missed)(?P<netlist>[^:]*): (?P<value>\S+)(?: (?P<unit>[^\s(]+))? "
                 r"\((?P<limit>[^)]*)\) at (?P<where>\S+)\s*$")


def read_figures(path, names):
    """The last value printed as 'name = number' for each of `names`."""
    lines = read_text(path).splitlines()
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path} prints no {', '.join(missing)}")
    return figures


def row_verdicts(text):
    """Verdicts of the 'row NAME, met|missed ...' lines, keyed by row and corner."""
    verdicts = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise MeasureError(f"cannot read the row line: {line}")
        try:
            value = float(match["value"])
        except ValueError as error:
            raise MeasureError(f"the row line holds no number: {line}") from error
        key = (match["row"], match["where"])
        if key in verdicts:
            raise MeasureError(f"row {key[0]} at {key[1]} appears twice")
        verdicts[key] = {"status": match["status"], "netlist": match["netlist"].strip(), "value": value,
                         "unit": match["unit"] or "", "limit": match["limit"]}
    if not verdicts:
        raise MeasureError("no row line found")
    return verdicts


def corner_settings(config, root=".", wanted=()):
    """Every [[corner]] of a signoff configuration and the files it includes, by name.

    Each name in `wanted` must be among them.
    """
    corners = {}
    pending = [pathlib.Path(config)]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            raise MeasureError(f"{path} is included twice")
        seen.add(path)
        try:
            with open(pathlib.Path(root) / path, "rb") as source:
                data = tomllib.load(source)
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error.strerror}") from error
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: {error}") from error
        included = data.get("include", [])
        pending.extend(pathlib.Path(name) for name in ([included] if isinstance(included, str) else included))
        for corner in data.get("corner", []):
            if "name" not in corner:
                raise MeasureError(f"{path}: a corner has no name")
            if corner["name"] in corners:
                raise MeasureError(f"{path}: corner {corner['name']} is defined twice")
            corners[corner["name"]] = corner
    missing = [name for name in wanted if name not in corners]
    if missing:
        raise MeasureError(f"{config} has no corner {', '.join(missing)}")
    return corners


def describe_corner(corner):
    """Process, supply, temperature and passives of a corner, in words."""
    try:
        words = f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"corner {corner.get('name', '?')} lacks process, vdd or temp") from error
    res, cap = corner.get("res"), corner.get("cap")
    if res and res == cap:
        return f"{words}, res and cap {res}"
    if res or cap:
        return f"{words}, res {res or 'typical'}, cap {cap or 'typical'}"
    return words


def record_arguments(parser):
    """Read the options that every record script takes after its own arguments.

    Returns the parsed arguments, the corner names and the words for the netlist used.
    """
    parser.add_argument("--config", required=True, help="the configuration that holds the corners")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("--command", required=True, help="the command named at the top of the record")
    parser.add_argument("--schematic", action="store_true", help="the runs used the schematics")
    args = parser.parse_args()
    netlist = "every block from its schematic" if args.schematic else "pga_stage1, pga_sk and pga_vcm extracted from their layouts"
    return args, args.corners.split(","), netlist


def read_samples(bench_folder, corner, names, count):
    """Figures of each mismatch sample that a bench ran at `corner`, by sample number.

    Exactly samples 1 to `count` must be there, and no sample of another corner, because
    a run that took its samples elsewhere would otherwise go unnoticed.
    """
    folder = pathlib.Path(bench_folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder")
    found = {}
    for path in folder.iterdir():
        name, marker, number = path.name.rpartition("_sample_")
        if not marker:
            continue
        if name != corner:
            raise MeasureError(f"{folder} holds a sample of {name}, not only of {corner}")
        try:
            found[int(number)] = path
        except ValueError as error:
            raise MeasureError(f"{path} names no sample number") from error
    if sorted(found) != list(range(1, count + 1)):
        raise MeasureError(f"{folder} holds {len(found)} samples of {corner}, not samples 1 to {count}")
    return {number: read_figures(found[number] / "post.log", names) for number in sorted(found)}
