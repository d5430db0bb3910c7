#!/usr/bin/env python3
"""Check that a fitted model still holds the length term that the length_cubic fault drops."""
import json
import re
import sys


def pinned(patch_text):
    """Device and parameter named by the patch's 'Pinned term:' line."""
    match = re.search(r"^Pinned term: (\w+) (\w+) length$", patch_text, re.M)
    if match is None:
        raise ValueError("the patch names no pinned term")
    return match.group(1), match.group(2)


def holds(model, parameter):
    terms = model.get("terms")
    if not isinstance(terms, list):
        raise ValueError("model has no list of terms")
    return any(term.get("parameter") == parameter and term.get("deviation") == "length" for term in terms)


def main(argv):
    if len(argv) != 3:
        print("usage: check_pinned_term.py PATCH MODEL_FOLDER", file=sys.stderr)
        return 2
    try:
        device, parameter = pinned(open(argv[1], encoding="utf-8").read())
        with open(f"{argv[2]}/{device}.json", encoding="utf-8") as handle:
            model = json.load(handle)
        found = holds(model, parameter)
    except (OSError, ValueError) as error:
        print(f"check_pinned_term: {error}", file=sys.stderr)
        return 1
    print(f"check_pinned_term: {device} {'holds' if found else 'lacks'} the term {parameter}(length)")
    return 0 if found else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
