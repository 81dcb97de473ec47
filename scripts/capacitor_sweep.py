#!/usr/bin/env python3
"""Sweep of the core's neutralisation and degeneration capacitors"""

import argparse
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from vga_measure.capacitors import parse_sim_lines, substitute_extracted  # noqa: E402

NAMES = ["bw_mhz", "bw_0p5_mhz", "bw_0p1_mhz", "peaking_0p1_db", "peaking_0p5_db", "peaking_0p9_db"]


def copy_tree(target):
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    listing = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout.split("\n")
    for name in filter(None, listing):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)


def extract_core(out):
    base = out / "base"
    copy_tree(base)
    log = out / "base.log"
    with log.open("w") as stream:
        for command in (["make", "--no-print-directory", "layout"],
                        ["signoff", "extract", "benches/records.toml", "vga_core"]):
            if subprocess.run(command, cwd=base, stdout=stream, stderr=subprocess.STDOUT).returncode != 0:
                raise SystemExit(f"capacitor_sweep: {' '.join(command)} failed, see {log}")
    return (base / "build/extracted/vga_core.spice").read_text()


def run_case(out, neutralisation, degeneration, corners, extracted):
    name = f"n{neutralisation:g}_d{degeneration:g}"
    copy = out / name
    log = out / f"{name}.log"

    # substitute the sizes in a copy of the project's files
    # The extracted core takes the place of the core's schematic there, so --schematic runs it.
    copy_tree(copy)
    try:
        (copy / "cells/vga_core.spice").write_text(substitute_extracted(extracted, neutralisation, degeneration))
    except ValueError as error:
        return name, None, str(error)

    # run the ac bench at every corner
    command = ["signoff", "sim", "benches/records.toml", "ac", "--corner", ",".join(corners),
               "--samples", "0", "-j", "1", "--schematic", "--out", "build/records"]
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    try:
        figures = parse_sim_lines(result.stdout, "ac", corners, NAMES)
    except ValueError as error:
        return name, None, f"{error}, see {log}"
    if result.returncode != 0:
        return name, figures, f"signoff sim exited with {result.returncode}, see {log}"
    return name, figures, None


def main():
    parser = argparse.ArgumentParser(description="Run the ac bench on the core drawn with each pair of capacitor sizes.")
    parser.add_argument("--neutralisation", type=float, nargs="+", required=True, help="squares in um")
    parser.add_argument("--degeneration", type=float, nargs="+", required=True, help="squares in um")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--out", type=Path, default=ROOT / "build/capacitors")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    corners = args.corners.split(",")
    args.out.mkdir(parents=True, exist_ok=True)

    # extract the drawn core once
    print("capacitor_sweep: drawing and extracting the core", flush=True)
    extracted = extract_core(args.out)

    # run every pair, two at a time
    cases = [(n, d) for n in args.neutralisation for d in args.degeneration]
    results, failed = {}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_case, args.out, n, d, corners, extracted) for n, d in cases]
        for index, future in enumerate(futures, start=1):
            name, figures, error = future.result()
            if error:
                failed.append(name)
                print(f"capacitor_sweep: [{index}/{len(cases)}] {name} FAILED: {error}", flush=True)
            else:
                print(f"capacitor_sweep: [{index}/{len(cases)}] {name} done", flush=True)
            if figures:
                results[name] = figures

    # print the table, bandwidth at each level and the worst peaking at each corner
    print(f"\n{'case':<12} {'corner':<8} {'bw 0.9':>8} {'bw 0.5':>8} {'bw 0.1':>8} "
          f"{'pk 0.1':>7} {'pk 0.5':>7} {'pk 0.9':>7}")
    for n, d in cases:
        name = f"n{n:g}_d{d:g}"
        for corner in corners:
            if name not in results:
                print(f"{name:<12} {corner:<8} {'missing':>8}")
                continue
            f = results[name][corner]
            print(f"{name:<12} {corner:<8} {f['bw_mhz']:8.1f} {f['bw_0p5_mhz']:8.1f} {f['bw_0p1_mhz']:8.1f} "
                  f"{f['peaking_0p1_db']:7.2f} {f['peaking_0p5_db']:7.2f} {f['peaking_0p9_db']:7.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"\ncapacitor_sweep: {len(cases)} cases at {len(corners)} corners, "
          f"{usage.ru_utime + usage.ru_stime:.0f} CPU seconds")
    if failed:
        print("capacitor_sweep: failed: " + ", ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    main()
