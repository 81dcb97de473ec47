"""Block simulations that fill the behavioural model's parameters"""

import numpy as np

from .dataio import read_table
from .model_fit import (generator_current, generator_floor, input_noise, fit_conductance, fit_generator, fit_load_current, fit_stage_gain, fit_stage_response,
                        fit_supply_branch, fit_tanh_limit, ekv_current, low_corner,
                        load_conductance_ratio, supply_branch_current, thermal_voltage)
from .spice import run_deck, unit_cell_text

# Control points, as vctrl at 1.2 V
CONTROL_SPAN = (0.1, 0.9)
STAGE_SETTINGS = (0.9, 0.7, 0.5, 0.3, 0.1)
GRID_VCN_POINTS = 31
GRID_VCP_POINTS = 6
AC_SWEEP = "ac dec 20 1e5 1e10"
NOISE_POINT = 10e6


def _deck(corner, title, body):
    return (f"{title}\n.include {corner.header}\n.include {corner.netlist}\n"
            f"{body}\n.end\n")


def _control(lines):
    return ".control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(lines) + "\n.endc"


def _read(folder, name):
    try:
        table = read_table(folder / name)
    except ValueError as error:
        raise RuntimeError(str(error)) from None
    return {key.lower(): value for key, value in table.items()}


def simulate_generator(corner):
    """Generator and bias on transistors, DC sweep of vctrl; returns ratio, vcn, vcp, vcm and the generator's current."""
    vdd = corner.vdd
    step = 0.0125 * vdd / 1.2
    body = "\n".join([
        "* supplies, the generator's own",
        "Vdd vdd 0 {vdd}",
        "Vdb vddb 0 {vdd}",
        "Ven en 0 {vdd}",
        "XBIAS en nbias pbias ok vddb 0 vga_bias",
        "XCTRL vctrl vcn vcn vcp vcp gpass gpass d2 d2 vcm en nbias pbias vdd 0 vga_ctrl",
        "Vc vctrl 0 0",
        _control([
            "save vcn vcp vcm i(Vdd)",
            f"dc Vc {0.5 * step:.6f} {0.8 * vdd:.6f} {step:.6f}",
            "let idd = -i(Vdd)",
            "wrdata model_gen.dat vcn vcp vcm idd",
        ]),
    ])
    run_deck(corner.folder, "model_gen", _deck(corner, "Generator against vctrl", body), ["model_gen.dat"])
    table = _read(corner.folder, "model_gen.dat")
    ratio = table["v-sweep"] / vdd
    return {"ratio": ratio, "vcn": table["vcn"], "vcp": table["vcp"], "vcm": table["vcm"], "idd": table["idd"]}


def at_control(generator, control, vdd):
    """Generator levels at a control voltage given at 1.2 V."""
    ratio = control / 1.2
    return {name: float(np.interp(ratio, generator["ratio"], generator[name]))
            for name in ("vcn", "vcp", "vcm", "idd")}


def simulate_unit(corner, generator):
    """Unit cell on transistors over a grid of vcn and vcp around the generator's path, and its DC transfer at maximum gain."""
    top = at_control(generator, CONTROL_SPAN[1], corner.vdd)
    bottom = at_control(generator, CONTROL_SPAN[0], corner.vdd)
    vcm = top["vcm"]
    vcn_values = np.linspace(top["vcn"] - 0.015, bottom["vcn"] + 0.015, GRID_VCN_POINTS)
    vcp_values = np.linspace(top["vcp"] - 0.008, bottom["vcp"] + 0.008, GRID_VCP_POINTS)
    vcn_step = vcn_values[1] - vcn_values[0]
    lines = ["save outp outn i(Vddn) i(Vdu) i(Vss)"]
    for k, vcp in enumerate(vcp_values):
        lines += [
            f"alter Vcp dc = {vcp:.6f}",
            f"dc Vd -1m 1m 2m Vcn {vcn_values[0]:.6f} {vcn_values[-1] + 0.5 * vcn_step:.6f} {vcn_step:.6f}",
            "let inload = -i(Vddn)",
            "let isupply = -i(Vdu)",
            "let itail = i(Vss)",
            f"wrdata model_unit_{k}.dat outp outn inload isupply itail",
            "destroy",
        ]
    lines += [
        f"alter Vcn dc = {top['vcn']:.6f}",
        f"alter Vcp dc = {top['vcp']:.6f}",
        "dc Vd -0.6 0.6 0.01",
        "let vout = v(outp) - v(outn)",
        "wrdata model_comp.dat vout",
    ]
    body = "\n".join([
        unit_cell_text(),
        "* supplies, the cell's own",
        "Vdd vdd 0 {vdd}",
        "Vdu vdu 0 {vdd}",
        "Vddn vddn 0 {vdd}",
        "Vss vs 0 0",
        "Ven en 0 {vdd}",
        "Venb enb 0 0",
        "XBIAS en nbias pbias ok vdd 0 vga_bias",
        "* loads and input at the generator's common mode",
        "Vcn vcn 0 1",
        "Vcp vcp 0 0.6",
        "Vd d 0 0",
        f"Bp inp 0 V = {vcm:.6f} + v(d)/2",
        f"Bn inn 0 V = {vcm:.6f} - v(d)/2",
        "XU inp inn outp outn vcn vcp nbias en enb vddn vdu vs vga_cell",
        _control(lines),
    ])
    outputs = [f"model_unit_{k}.dat" for k in range(len(vcp_values))] + ["model_comp.dat"]
    run_deck(corner.folder, "model_unit", _deck(corner, "Unit cell against vcn and vcp", body), outputs)

    # Collect the grid
    rows = {"vcn": [], "vcp": [], "vout": [], "gain": [], "load": [], "supply": [], "tail": []}
    for k, vcp in enumerate(vcp_values):
        table = _read(corner.folder, f"model_unit_{k}.dat")
        outp, outn = table["outp"], table["outn"]
        if len(outp) != 2 * len(vcn_values):
            raise RuntimeError(f"model_unit_{k}.dat: {len(outp)} rows, {2 * len(vcn_values)} expected")
        diff = outp - outn
        rows["vcn"].append(vcn_values)
        rows["vcp"].append(np.full(len(vcn_values), vcp))
        rows["vout"].append(0.25 * (outp[0::2] + outn[0::2] + outp[1::2] + outn[1::2]))
        rows["gain"].append((diff[1::2] - diff[0::2]) / 2e-3)
        rows["load"].append(0.25 * (table["inload"][0::2] + table["inload"][1::2]))
        rows["supply"].append(0.25 * (table["isupply"][0::2] + table["isupply"][1::2]))
        rows["tail"].append(0.25 * (table["itail"][0::2] + table["itail"][1::2]))
    grid = {name: np.concatenate(values) for name, values in rows.items()}
    comp = _read(corner.folder, "model_comp.dat")
    grid["transfer_in"] = comp["v-sweep"]
    grid["transfer_out"] = comp["vout"]
    grid["vcm"] = vcm
    return grid


def _ac_lines(name):
    return [
        AC_SWEEP,
        "let h1 = (v(xcore.s1p) - v(xcore.s1n)) / (v(inp) - v(inn))",
        "let h2 = (v(xcore.s2p) - v(xcore.s2n)) / (v(xcore.s1p) - v(xcore.s1n))",
        "let h3 = (v(outp) - v(outn)) / (v(xcore.s2p) - v(xcore.s2n))",
        "let total = (v(outp) - v(outn)) / (v(inp) - v(inn))",
        f"wrdata {name} h1 h2 h3 total",
        "destroy",
    ]


def simulate_core(corner, generator):
    """Extracted core with the offset loop and its real loads, vcn and vcp held at the generator's levels.

    Returns each setting's stage responses, both offset-loop modes at maximum
    gain and the supply current of the core, the offset loop and the bias.
    """
    levels = [at_control(generator, control, corner.vdd) for control in STAGE_SETTINGS]
    lines = ["noise v(outp, outn) Vsig dec 20 1e6 1e8", "setplot noise1",
             "wrdata model_core_noise.dat inoise_spectrum", "destroy all",
             "save inp inn xcore.s1p xcore.s1n xcore.s2p xcore.s2n outp outn i(Vdd)",
             "op", "let idd = -i(Vdd)", "wrdata model_core_op.dat idd", "destroy"]
    names = []
    for k, level in enumerate(levels):
        lines += [f"alter Vcn dc = {level['vcn']:.6f}", f"alter Vcp dc = {level['vcp']:.6f}"]
        names.append(f"model_core_{k}.dat")
        lines += _ac_lines(names[-1])
    lines += [f"alter Vcn dc = {levels[0]['vcn']:.6f}", f"alter Vcp dc = {levels[0]['vcp']:.6f}",
              f"alter Vfast dc = {corner.vdd:.4f}"]
    lines += _ac_lines("model_core_fast.dat")
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vfast fast 0 0",
        "XBIAS en nbias pbias ok vdd 0 vga_bias",
        "* generator levels",
        f"Vcm vcm 0 {levels[0]['vcm']:.6f}",
        f"Vcn vcn 0 {levels[0]['vcn']:.6f}",
        f"Vcp vcp 0 {levels[0]['vcp']:.6f}",
        "* cascade and offset loop, 50 ohm source and 200 fF sampler",
        "XDCOC outp outn fbp fbn cmfb cmfb fast en nbias pbias vdd 0 vga_dcoc",
        "XCORE inp inn outp outn fbp fbn vcn vcp vcm trim trim nbias pbias en vdd 0 vga_core",
        "* one floating source, because .noise refers to one input",
        "Vcmi cmi 0 0.65",
        "Vsig sp cmi dc 0 ac 1",
        "Rsp sp inp 50",
        "Rsn cmi inn 50",
        "Cop outp 0 200f",
        "Con outn 0 200f",
        "* KLU, the configurations' solver, gives no noise figure, so this deck selects Sparse",
        ".option sparse",
        _control(lines),
    ])
    outputs = ["model_core_op.dat", "model_core_noise.dat"] + names + ["model_core_fast.dat"]
    run_deck(corner.folder, "model_core", _deck(corner, "Core stages and offset loop", body), outputs)
    settings = []
    for name in names:
        table = _read(corner.folder, name)
        settings.append(table)
    fast = _read(corner.folder, "model_core_fast.dat")
    idd = float(_read(corner.folder, "model_core_op.dat")["idd"][0])
    noise = _read(corner.folder, "model_core_noise.dat")
    return {"settings": settings, "fast": fast, "levels": levels, "idd": idd,
            "noise_freq": np.real(noise["frequency"]), "noise": np.real(noise["inoise_spectrum"])}


def fit_model(corner, generator, grid, core):
    """Fit every model parameter from the block results; returns the parameters and a report."""
    vdd = corner.vdd
    phi_t = thermal_voltage(float(corner.temp))
    report = []
    params = {}

    # NMOS load law from the unit's load current (per side)
    load = fit_load_current(grid["vcn"], grid["vout"], grid["load"])
    params.update(load_ispec=load["i_spec"], load_vt=load["v_t"], load_n=load["n"], load_u=load["u"])
    report.append(f"load law: I_spec {load['i_spec'] * 1e6:.2f} uA, V_T {load['v_t']:.4f} V, n {load['n']:.3f}, "
                  f"U {load['u'] * 1e3:.2f} mV, worst {load['error'] * 100:.2f}%")

    # R_L and PMOS load from the unit's supply current (per side), near the generator's common mode
    near = np.abs(grid["vout"] - grid["vcm"]) < 0.03
    if near.sum() < 12:
        raise RuntimeError(f"only {near.sum()} grid points lie within 30 mV of the common mode")
    branch = fit_supply_branch(grid["vcp"][near], grid["vout"][near], grid["supply"][near], vdd)
    params.update(rl_g=branch["g_l"], pmos_beta=branch["beta"], pmos_vt=branch["v_tp"], pmos_lambda=branch["lam"])
    params["tail"] = float(np.mean(grid["tail"][near]))
    report.append(f"supply branch: R_L {1 / branch['g_l'] / 1e3:.2f} kohm, beta {branch['beta'] * 1e3:.3f} mA/V2, "
                  f"V_TP {branch['v_tp']:.4f} V, lambda {branch['lam']:.3f}, worst {branch['error'] * 1e9:.0f} nA; "
                  f"tail {params['tail'] * 1e6:.2f} uA")

    # Conductance share from the unit's gain, near the generator's common mode
    gain_max = float(np.max(grid["gain"]))
    share = gain_max / grid["gain"] - 1
    near = np.abs(grid["vout"] - grid["vcm"]) < 0.05
    conductance = fit_conductance(grid["load"][near], share[near], phi_t)
    report.append(f"unit share: gain {gain_max:.4f} with the loads off, R_par {conductance['r_par']:.0f} ohm, "
                  f"I_spec {conductance['i_spec'] * 1e6:.1f} uA, worst {conductance['error']:.4f}")

    # Generator law and replica from the generator's sweep
    vcm = generator["vcm"]
    current = ekv_current(generator["vcn"], vcm, load["i_spec"], load["v_t"], load["n"], load["u"])
    span = (generator["ratio"] >= CONTROL_SPAN[0] / 1.2 - 0.005) & (generator["ratio"] <= CONTROL_SPAN[1] / 1.2)
    floor = generator_floor(generator["ratio"], current, CONTROL_SPAN[1] / 1.2)
    law = fit_generator(generator["ratio"][span], current[span] - floor, phi_t / conductance["r_par"])
    params.update(gen_i0=law["i_0"], gen_slope=law["slope"], gen_ratio_hi=law["ratio_hi"], gen_floor=floor)
    params["vcm_ratio"] = float(np.mean(vcm) / vdd)
    replica = (supply_branch_current(generator["vcp"], vcm, vdd, branch["g_l"], branch["beta"],
                                     branch["v_tp"], branch["lam"]) + current)
    params["replica_tail"] = float(np.mean(replica[span]))
    report.append(f"generator: I_0 {law['i_0'] * 1e6:.3f} uA, m {law['slope']:.3f}, r_hi {law['ratio_hi']:.4f}, "
                  f"floor {floor * 1e9:.1f} nA, "
                  f"worst {law['error'] * 100:.2f}%; vcm {np.mean(vcm):.4f} V; replica tail "
                  f"{params['replica_tail'] * 1e6:.2f} uA, spread {np.ptp(replica[span]) * 1e9:.0f} nA")

    # Stage gains, shares and poles from the core, at the law's load currents
    freq = np.real(core["settings"][0]["frequency"])
    loads = generator_current(np.array(STAGE_SETTINGS) / 1.2, law["i_0"], law["slope"], law["ratio_hi"], floor)
    for stage in (1, 2, 3):
        responses = [setting[f"h{stage}"] for setting in core["settings"]]
        response = fit_stage_response(freq, responses)
        gain = fit_stage_gain(loads, response["gains"], phi_t)
        params.update({f"s{stage}_gain": gain["gain_off"], f"s{stage}_rpar": gain["r_par"],
                       f"s{stage}_ispec": gain["i_spec"], f"s{stage}_pole": response["pole_hz"],
                       f"s{stage}_zero": response["zero_hz"], f"s{stage}_ratio": response["ratio"]})
        report.append(f"S{stage}: gain {gain['gain_off']:.4f} with the loads off, R_par {gain['r_par']:.0f} ohm, "
                      f"I_spec {gain['i_spec'] * 1e6:.1f} uA, worst {gain['error']:.3f} dB; "
                      f"pole {response['pole_hz'] / 1e6:.0f} MHz, zero {response['zero_hz'] / 1e6:.0f} MHz "
                      f"x {response['ratio']:.1f}, worst {response['error']:.3f} dB")

    # Compression of one cell at maximum gain, input-referred
    limit = fit_tanh_limit(grid["transfer_in"], grid["transfer_out"])
    for stage in (1, 2, 3):
        params[f"s{stage}_vlim"] = limit["v_lim"]
    report.append(f"compression: gain {limit['gain']:.4f}, input limit {limit['v_lim'] * 1e3:.1f} mV, "
                  f"worst {limit['error'] * 1e3:.2f} mV")

    # Offset loop corner in both modes at maximum gain
    released = low_corner(freq, core["settings"][0]["total"])
    fast = low_corner(freq, core["fast"]["total"])
    params.update(dcoc_corner=released, dcoc_fast_ratio=fast / released)
    report.append(f"offset loop: corner {released / 1e6:.3f} MHz released, {fast / 1e6:.3f} MHz fast")

    # Input-referred noise at 10 MHz, less the two 50 ohm sources
    density = input_noise(core["noise_freq"], core["noise"], NOISE_POINT, 100.0, corner.temp)
    params["noise_density"] = density
    report.append(f"noise: {density * 1e9:.2f} nV/rtHz at {NOISE_POINT / 1e6:.0f} MHz without the source")

    # Supply current with the amplifier enabled
    top = at_control(generator, CONTROL_SPAN[1], vdd)
    params["idd_on"] = core["idd"] + top["idd"]
    report.append(f"supply: {params['idd_on'] * 1e3:.3f} mA enabled")
    return params, report


def model_card(params):
    """ngspice .model line of the model with every parameter on it."""
    values = " ".join(f"{key}={value:.9g}" for key, value in sorted(params.items()))
    return f".model vga_model vga {values}"


def instance_line(name, nodes, params):
    """ngspice instance of the model and its .model line."""
    return f"N{name} {nodes} vga_model\n{model_card(params)}"


def characterise(corner):
    """Run the block simulations and fit the model; returns the parameters."""
    print(f"model: characterising blocks at {corner.name}", flush=True)
    generator = simulate_generator(corner)
    grid = simulate_unit(corner, generator)
    core = simulate_core(corner, generator)
    params, report = fit_model(corner, generator, grid, core)
    for line in report:
        print("model: " + line, flush=True)
    return params
