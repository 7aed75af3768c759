#!/usr/bin/env python3
"""Stands in for ngspice in pipe mode and answers every print in the way FAKE_NGSPICE_MODE names."""

import os
import sys

mode = os.environ.get("FAKE_NGSPICE_MODE", "garbled")
answers = {
    "garbled": "offset = 1.5e-3.7",
    "nan": "offset = nan",
    "missing": "",
    "error": "Error: The operating point could not be simulated successfully.",
    "latched": "offset = 4.9e-6",
    "fallback_once": "offset = 1e-3",
    "fallback_always": "offset = 1e-3",
}
gmin_stepping = True

for count, line in enumerate(sys.stdin):
    command = line.strip()
    print(f"ngspice {count} -> {command}")
    if command == "quit":
        break
    if mode == "exit" and command == "op":
        sys.exit(1)
    if command.startswith("option gminsteps="):
        gmin_stepping = command != "option gminsteps=0"
    if command == "op" and mode.startswith("fallback") and (mode == "fallback_always" or not gmin_stepping):
        print("Warning: source stepping failed")
        print("Note: Transient op started")
    if command.startswith("echo "):
        print(command[5:])
    elif command == "print offset" and answers.get(mode):
        print(answers[mode])
    elif command == "print common":
        print("common = 1.8" if mode == "latched" else "common = 0.45")
    sys.stdout.flush()
