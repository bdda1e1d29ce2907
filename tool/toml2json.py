#!/usr/bin/env python3
"""Limits file to JSON."""
import json
import sys
import tomllib


def fail(message):
    print(f"toml2json: {message}", file=sys.stderr)
    sys.exit(2)


def read(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        fail(f"{path}: no such file")
    except OSError as e:
        fail(f"{path}: cannot read: {e.strerror}")
    except tomllib.TOMLDecodeError as e:
        fail(f"{path}: garbled TOML: {e}")


def dump(path, data):
    # Refuse a date, inf or nan, which have no JSON form, rather than write a string or bad JSON
    try:
        return json.dumps(data, sort_keys=False, indent=2, allow_nan=False) + "\n"
    except (TypeError, ValueError) as e:
        fail(f"{path}: no JSON form: {e}")


def main(argv):
    if len(argv) not in (2, 3):
        fail("usage: python3 tool/toml2json.py FILE.toml [OUT.json]")
    text = dump(argv[1], read(argv[1]))

    # Write to stdout or OUT
    if len(argv) == 2:
        sys.stdout.write(text)
        return
    try:
        with open(argv[2], "w") as f:
            f.write(text)
    except OSError as e:
        fail(f"{argv[2]}: cannot write: {e.strerror}")


if __name__ == "__main__":
    main(sys.argv)
