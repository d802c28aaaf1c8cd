import os
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ET


class Failure(Exception):
    pass


# The kit's KLayout deck is shipped with its front-end rules switched off,
# and signoff's DRC does not report poly.7 among them. A copy with only those
# rules on is written outside the repository for each run, in flat mode, so
# that an error is counted once for every placement of its cell.
def deck_text():
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root:
        raise Failure("PDK_ROOT is not set")
    path = os.path.join(root, pdk, "libs.tech", "klayout", "drc", f"{pdk}.lydrc")
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise Failure(f"cannot read the kit's deck: {error}")
    changes = ((r"^FEOL\s*=\s*false\b", "FEOL = true"), (r"^BEOL\s*=\s*true\b", "BEOL = false"),
               (r"^OFFGRID\s*=\s*true\b", "OFFGRID = false"), (r"^deep\s*$", "flat"),
               (r"^threads\(\d+\)", "threads(1)"))
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise Failure(f"{path}: found {count} lines '{pattern}', expected one")
    return text


def run_deck(layout, folder):
    if not os.path.isfile(layout):
        raise Failure(f"no layout {layout}")
    deck = os.path.join(folder, "deck.lydrc")
    report = os.path.join(folder, "report.xml")
    with open(deck, "w") as file:
        file.write(deck_text())
    command = ["klayout", "-b", "-r", deck, "-rd", f"input={os.path.abspath(layout)}", "-rd", f"report={report}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise Failure(f"cannot run klayout: {error}")
    if done.returncode != 0:
        last = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise Failure(f"klayout stopped with code {done.returncode}: {' / '.join(last)}")
    if not os.path.isfile(report):
        raise Failure("klayout wrote no report")
    return report


def place(text):
    numbers = [float(value) for value in re.findall(r"-?\d+(?:\.\d+)?", text or "")]
    if len(numbers) < 2 or len(numbers) % 2:
        return text
    xs, ys = numbers[0::2], numbers[1::2]
    return f"({(min(xs) + max(xs)) / 2:.3f}, {(min(ys) + max(ys)) / 2:.3f})"


def read_report(path, top, rules):
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as error:
        raise Failure(f"cannot read the report: {error}")
    found = root.findtext("top-cell")
    if found != top:
        raise Failure(f"the report is of top cell {found}, expected {top}")
    categories = root.find("categories")
    if categories is None:
        raise Failure("the report has no categories")
    names = {category.findtext("name") for category in categories.iter("category")}
    for rule in rules:
        if rule not in names:
            raise Failure(f"the deck has no rule {rule}")
    items = root.find("items")
    if items is None:
        raise Failure("the report has no items section")
    errors = {rule: [] for rule in rules}
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip("'")
        if category not in names:
            raise Failure(f"an item of unknown rule '{category}'")
        if category not in errors:
            continue
        try:
            count = int(item.findtext("multiplicity") or "1")
        except ValueError:
            raise Failure(f"an item of {category} with multiplicity {item.findtext('multiplicity')}")
        value = item.find("values/value")
        errors[category].append((count, item.findtext("cell"), place(None if value is None else value.text)))
    return errors


def check(layout, top, rules):
    with tempfile.TemporaryDirectory(prefix="kit_rules.") as folder:
        errors = read_report(run_deck(layout, folder), top, rules)
    total = 0
    for rule in rules:
        found = errors[rule]
        count = sum(entry[0] for entry in found)
        total += count
        places = ", ".join(f"{cell} {where}" for _, cell, where in found[:4])
        print(f"{rule}: {count}" + (f" (in {places})" if found else ""))
    print(f"{total} kit rule errors in {top}")
    return total == 0


def main(arguments):
    if len(arguments) < 3:
        print("usage: kit_rules.py LAYOUT TOP RULE [RULE ...]")
        return 2
    try:
        return 0 if check(arguments[0], arguments[1], arguments[2:]) else 1
    except Failure as failure:
        print(f"kit rules not checked: {failure}")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
