# Package check of the derivation tests

import importlib.metadata
import re
import sys


# Read the pinned versions
def read_pins(path):
    pins = []
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            match = re.fullmatch(r"([A-Za-z0-9_.-]+)==([A-Za-z0-9_.+-]+)", line)
            if not match:
                raise SystemExit(f"check_packages: {path} line {number} is not NAME==VERSION: {line}")
            pins.append(match.groups())
    if not pins:
        raise SystemExit(f"check_packages: {path} pins no package")
    return pins


# Compare them with the installed packages
def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python check_packages.py REQUIREMENTS")
    missing = []
    for name, version in read_pins(arguments[0]):
        try:
            installed = importlib.metadata.version(name)
        except importlib.metadata.PackageNotFoundError:
            missing.append(f"{name}=={version} is not installed")
            continue
        if installed != version:
            missing.append(f"{name}=={version} is installed as {installed}")
        else:
            print(f"check_packages: {name} {installed}")
    if missing:
        for line in missing:
            print(f"check_packages: {line} in {sys.prefix}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
