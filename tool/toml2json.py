#!/usr/bin/env python3
"""toml2json: a limits file (TOML) to JSON, on stdout or into OUT.

    python3 tool/toml2json.py FILE.toml [OUT.json]

A plain conversion: signoff's `include` is left as a key, for tool/lib/spec.tcl resolves it
(tomllib does not; design review DR-09). A missing file, garbled TOML or a value that JSON
cannot hold: a message on stderr naming the file, exit 2, and no OUT written.
"""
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
    # A date or an inf/nan has no JSON form: refuse it rather than write a string or bad JSON.
    try:
        return json.dumps(data, sort_keys=False, indent=2, allow_nan=False) + "\n"
    except (TypeError, ValueError) as e:
        fail(f"{path}: no JSON form: {e}")


def main(argv):
    if len(argv) not in (2, 3):
        fail("usage: python3 tool/toml2json.py FILE.toml [OUT.json]")
    text = dump(argv[1], read(argv[1]))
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
