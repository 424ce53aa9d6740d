"""Other conditions for a die: signoff's header for a corner, rewritten to another process section of each
device family, temperature and supplies, with the die's own mismatch and seed. The tester's conditions are
typical process, 27 C and typical supplies."""

import re
from pathlib import Path

# TESTER CONDITIONS
TEMPERATURE = 27
SUPPLIES = {"vdd": 3.3, "vddl": 1.2}
TYPICAL = {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "dio": "tt"}

# the kit's corner libraries and the sections each holds
LIBRARIES = {
    "cornermoslv.lib": ("mos", {"tt", "ss", "ff", "sf", "fs"}, True),
    "cornermoshv.lib": ("mos", {"tt", "ss", "ff", "sf", "fs"}, True),
    "cornerres.lib": ("res", {"typ", "bcs", "wcs"}, True),
    "cornercap.lib": ("cap", {"typ", "bcs", "wcs"}, True),
    "cornerhbt.lib": ("hbt", {"typ", "bcs", "wcs"}, True),
    "cornerdio.lib": ("dio", {"tt", "ss", "ff"}, False),
}
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*([^\s=]+)")


def library_line(line, number, sections):
    parts = line.split()
    if len(parts) != 3:
        raise ValueError(f"line {number}: '{line.strip()}' is not '.lib FILE SECTION'")
    _, path, section = parts
    name = Path(path).name.lower()
    if name not in LIBRARIES:
        raise ValueError(f"line {number}: {Path(path).name} is not one of the kit's corner libraries")
    family, corners, has_mismatch = LIBRARIES[name]
    match = re.fullmatch(rf"{family}_([a-z]+)(_mismatch)?", section.lower())
    if not match or match[1] not in corners or (match[2] and not has_mismatch):
        raise ValueError(f"line {number}: section {section} of {Path(path).name} is not understood")
    return f".lib {path} {family}_{sections[family]}{match[2] or ''}"


def parameter_line(line, number, found, supplies):
    rest = line.split(None, 1)[1] if len(line.split(None, 1)) > 1 else ""
    assignments = ASSIGNMENT.findall(rest)
    if not assignments or ASSIGNMENT.sub("", rest).strip():
        raise ValueError(f"line {number}: '{line.strip()}' is not a list of name=value")
    values = []
    for name, value in assignments:
        if name.lower() in supplies:
            if name.lower() in found:
                raise ValueError(f"line {number}: {name} is set twice")
            found.add(name.lower())
            value = f"{supplies[name.lower()]:g}"
        values.append(f"{name}={value}")
    return ".param " + " ".join(values)


def check_conditions(sections, temperature, supplies):
    """Refuse a process section that a family's library does not hold, and a supply that is not one of
    the header's own."""
    families = {family: corners for family, corners, _ in LIBRARIES.values()}
    if set(sections) != set(families):
        raise ValueError(f"sections name {', '.join(sorted(sections))}, not {', '.join(sorted(families))}")
    for family, section in sections.items():
        if section not in families[family]:
            raise ValueError(f"{family}_{section} is not a section of the kit's {family} library")
    if set(supplies) != set(SUPPLIES):
        raise ValueError(f"supplies name {', '.join(sorted(supplies))}, not {', '.join(sorted(SUPPLIES))}")
    if not isinstance(temperature, (int, float)):
        raise ValueError(f"temperature {temperature!r} is not a number")


def typical_header(text):
    """The header with every corner model section at typical (keeping _mismatch), .temp 27 and typical
    supplies; every other line is kept. A line that is not understood raises ValueError."""
    return header_at(text, TYPICAL, TEMPERATURE, SUPPLIES)


def header_at(text, sections, temperature, supplies):
    """The header with each family's model section set to `sections` (keeping _mismatch), the temperature
    and the supplies given; every other line is kept. A line that is not understood raises ValueError."""
    check_conditions(sections, temperature, supplies)
    lines = []
    temperatures = 0
    found = set()
    libraries = 0
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        word = stripped.split(None, 1)[0].lower() if stripped else ""
        if not stripped or stripped.startswith("*"):
            lines.append(line)
        elif word == ".lib":
            lines.append(library_line(stripped, number, sections))
            libraries += 1
        elif word == ".include":
            lines.append(line)
        elif word in (".option", ".options"):
            if re.search(r"\b(temp|tnom)\s*=", stripped, re.I):
                raise ValueError(f"line {number}: the temperature is set in '{stripped}'")
            lines.append(line)
        elif word == ".temp":
            if len(stripped.split()) != 2:
                raise ValueError(f"line {number}: '{stripped}' is not '.temp VALUE'")
            temperatures += 1
            lines.append(f".temp {temperature:g}")
        elif word in (".param", ".params"):
            lines.append(parameter_line(stripped, number, found, supplies))
        else:
            raise ValueError(f"line {number}: '{stripped}' is not understood")

    if libraries == 0:
        raise ValueError("no corner model section (.lib) in the header")
    if temperatures != 1:
        raise ValueError(f"{temperatures} .temp lines in the header, not one")
    absent = sorted(set(supplies) - found)
    if absent:
        raise ValueError(f"the header sets no {' or '.join(absent)}")
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def write_typical_header(source, target):
    """Rewrite the header file source to typical in target; errors name the source."""
    return write_header_at(source, target, TYPICAL, TEMPERATURE, SUPPLIES)


def write_header_at(source, target, sections, temperature, supplies):
    """Rewrite the header file source to the conditions given in target; errors name the source."""
    try:
        text = header_at(Path(source).read_text(), sections, temperature, supplies)
    except OSError as error:
        raise ValueError(f"{source}: cannot be read ({error.strerror})") from None
    except ValueError as error:
        raise ValueError(f"{source}: {error}") from None
    Path(target).write_text(text)
    return Path(target)
