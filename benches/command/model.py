#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py         retention model against the transistors
# ------------------------------------------------------------------------------

import importlib.util
import os
import re
import sys
from pathlib import Path

# One thread for the fits, as for every ngspice run
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from madkeep import bench, model, ncurve, trim  # noqa: E402

SPEC = importlib.util.spec_from_file_location("retention", ROOT / "benches" / "command" / "retention.py")
retention = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(retention)

# Checks of the cell at VRETs off the fit's own bias steps (model.VRET_LOW to
# model.VRET_HIGH in seven steps)
CHECK_VRETS = (0.10, 0.20, 0.30, 0.40, 0.50)


def transistor_svnm(header, netlist, folder, temp, vret):
    """Sleep SVNM in mV of the nominal cell from the retention testbench's own deck.

    The sweep starts where the model's does, further below VVSS, and the
    curves are read with the model's zero tolerance; otherwise each side
    follows the retention testbench's rules.
    """
    folder = Path(folder)
    retention.sweep(header, netlist, folder, temp, vret, below=model.CURVE_BELOW)
    return min(retention.side_svnm(folder, side, model.curve_relative)[0]
               for side in ncurve.SIDES)


def footer_alone(header, netlist, folder, temp, vdd):
    """VRET in V of the nominal footer alone at every code, in one session.

    The deck is the trim search's footer-alone deck, its trim sources altered
    from code to code.
    """
    folder.mkdir(parents=True, exist_ok=True)
    text = trim.footer_deck(Path(header).resolve(), Path(netlist).resolve(), [temp], vdd, 0,
                            chip=False)
    lines = [text[:text.index(".control")] + ".control", "set num_threads=1"]
    for code in trim.CODES:
        lines += [f"alter Vt{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(3)]
        lines += ["op", f'echo "{trim.SOLVED} 0 footer {code}"', "let vret = v(fdd) - v(vvss)",
                  f'echo "footer_vret_c{code} = $&vret"']
    lines += ['echo "end of run"', ".endc", ".end"]
    path = folder / "footer.sp"
    path.write_text("\n".join(lines) + "\n")
    output = trim.ngspice(path, folder, "footer")
    if re.search(r"\berror\b|singular|timestep too small", output, re.I) or \
            "end of run" not in output:
        raise trim.TrimError(f"footer alone failed, see {folder / 'footer.log'}")
    fell = trim.fallbacks(output)
    if fell:
        raise trim.TrimError(f"footer alone at code {fell[0][2]} came from ngspice's "
                             f"transient fallback, see {folder / 'footer.log'}")
    values = bench.figures(output, [f"footer_vret_c{code}" for code in trim.CODES])
    return {code: values[f"footer_vret_c{code}"] for code in trim.CODES}


def main():
    settings = bench.environment()
    header, netlist, directory = settings["header"], settings["netlist"], Path(settings["directory"])
    temp, vdd = settings["temp"], settings["vdd"]

    fitted = model.fit(header, netlist, directory, temp=temp, vdd=vdd, corner=settings["corner"])
    condition = fitted.at(temp)

    # Fits and mismatch
    for size, device in condition.devices.items():
        print(f"# {model.role_name(size)}: rms error {device.rms:.3f} in ln I")
    for kind, coefficient in condition.pelgrom.items():
        print(f"pelgrom_{kind}_mv_um = {1e3 * coefficient:.2f}")

    # Cell against the transistor N-curves
    errors = []
    for vret in CHECK_VRETS:
        tag = f"{1e3 * vret:.0f}mv"
        measured = transistor_svnm(header, netlist, directory / f"ncurve_{tag}", temp, vret)
        predicted = 1e3 * fitted.svnm(vret, temp)
        print(f"svnm_{tag}_transistor_mv = {measured:.1f}")
        print(f"svnm_{tag}_model_mv = {predicted:.1f}")
        if predicted > 0:
            print(f"sigma_svnm_{tag}_mv = {1e3 * fitted.sigma_svnm(vret, temp):.2f}")
        else:
            print(f"# {tag}: the model cell keeps one state, so its SVNM has no spread")
        errors.append(abs(predicted - measured))
    print(f"svnm_error_mv = {max(errors):.1f}")

    # Retention edges
    for side, (edge, sigma) in fitted.edges(temp).items():
        if edge > 0:
            print(f"edge_{side}_mv = {1e3 * edge:.1f}")
            print(f"edge_sigma_{side}_mv = {1e3 * sigma:.2f}")
        else:
            print(f"# side {side} keeps its bit down to {1e3 * model.VRET_LOW:.0f} mV")

    # Footer alone against its transistors at every code
    transistor = footer_alone(header, netlist, directory / "footer", temp, vdd)
    gaps = []
    for code in trim.CODES:
        alone, predicted = transistor[code], fitted.vret(code, temp, array=False)
        print(f"vret_c{code}_transistor_mv = {1e3 * alone:.2f}")
        print(f"vret_c{code}_model_mv = {1e3 * predicted:.2f}")
        gaps.append(abs(predicted - alone))
    print(f"footer_error_mv = {1e3 * max(gaps):.2f}")

    # Rise after sleep entry, array included
    for code in trim.CODES:
        print(f"settle_c{code}_ms = {1e3 * fitted.settle_time(code, temp):.3f}")
        print(f"vvss_cap_c{code}_pf = {1e12 * fitted.capacitance(code, temp):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, trim.TrimError, ncurve.CurveError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
