import math

from sizing import design
from sizing.device import cmim, parallel, string_value
from sizing.gmid import TableError
from sizing.netlist import NMOS, PMOS, find_group


def describe(group, value):
    return (f"{group.count} x rppd w={group.w:g}u l={group.l:g}u "
            f"({group.factor:g} units) = {value:.0f} ohm")


# SIZING STEPS AT THE NOMINAL CORNER
def design_steps(cells, tables, report):
    n_table = tables[(NMOS, design.NOMINAL_CORNER)]
    p_table = tables[(PMOS, design.NOMINAL_CORNER)]
    vdd = design.CORNERS[design.NOMINAL_CORNER].vdd
    groups = {stage.group: find_group(cells, stage.cell, stage.group)
              for stage in design.SIGNAL_PATH}
    write = report.write

    def table_of(stage):
        return n_table if groups[stage.group].model == NMOS else p_table

    def per_finger(stage, quantity):
        group = groups[stage.group]
        return table_of(stage).lookup(quantity, stage.gm_id, group.l, group.finger, stage.vds)

    report.heading("STEP 1  FEEDBACK RESISTOR")
    closed_loop = design.T0_DESIGN / (1 + design.T0_DESIGN)
    zt_min = 10 ** (design.TARGETS["zt_dbohm"][0] / 20)
    rf_min = zt_min / (2 * closed_loop * design.RF_BCS_FACTOR)
    rf_group = find_group(cells, *design.RF)
    rf = string_value(rf_group)
    write(f"  A0 = 2*RF*T0/(1+T0) >= {zt_min:.0f} ohm with T0 = {design.T0_DESIGN:g} "
          f"and RF {1 - design.RF_BCS_FACTOR:.0%} low at bcs")
    write(f"  RF >= {rf_min:.0f} ohm; the cells have {describe(rf_group, rf)}")

    report.heading("STEP 2  FOLLOWER")
    m3 = design.M3
    ft3 = per_finger(m3, "ft")
    gm3 = m3.gm_id * design.I_FOLLOWER
    gmb3 = gm3 * per_finger(m3, "gmb") / per_finger(m3, "gm")
    rlp = parallel(design.LOAD, rf, 1 / gmb3)
    a_sf = gm3 * rlp / (1 + gm3 * rlp)
    gm3_needed = design.A_SF_DESIGN / ((1 - design.A_SF_DESIGN) * rlp)
    write(f"  gm3/ID3 = {m3.gm_id:g} S/A at L = {groups[m3.group].l:g} um: "
          f"fT3 = {ft3 / 1e9:.1f} GHz")
    write(f"  ID3 = {design.I_FOLLOWER * 1e3:.2f} mA: gm3 = {gm3 * 1e3:.1f} mS, "
          f"Cgg3 = gm3/(2*pi*fT3) = {gm3 / (2 * math.pi * ft3) * 1e15:.0f} fF")
    write(f"  RLp = 250 || RF || 1/gmb3 = {rlp:.0f} ohm: A_SF = gm3*RLp/(1+gm3*RLp) = "
          f"{a_sf:.2f} (gm3 for {design.A_SF_DESIGN:g}: {gm3_needed * 1e3:.1f} mS)")

    report.heading("STEP 3  GAIN SPLIT")
    a0 = design.T0_DESIGN * rf
    m2 = design.M2
    gm2 = m2.gm_id * design.I_GAIN
    ft2 = per_finger(m2, "ft")
    a_cg = a0 / (a_sf * design.A_CS_DESIGN)
    r2_eff = design.A_CS_DESIGN / gm2
    cap = r2_eff / rf * a_sf * ft2
    write(f"  a0 = T0*RF = {a0:.0f} ohm, A_CG*A_CS = a0/A_SF = {a0 / a_sf:.0f} ohm")
    write(f"  A_CS = {design.A_CS_DESIGN:g} (band 3.5 to 4.5): A_CG = {a_cg:.0f} ohm")
    write(f"  gm2/ID2 = {m2.gm_id:g} S/A at L = {groups[m2.group].l:g} um: "
          f"fT2 = {ft2 / 1e9:.1f} GHz, R2eff = A_CS/gm2 = {r2_eff:.0f} ohm")
    write(f"  T0*f2 <= (R2eff/RF)*A_SF*fT2 = {cap / 1e9:.2f} GHz, "
          f"so f2 <= {cap / design.T0_DESIGN / 1e9:.2f} GHz at T0 = {design.T0_DESIGN:g}")

    report.heading("STEP 4  INPUT AND GAIN STAGES")
    m1 = design.M1
    gm1_star = m1.gm_id * design.I_INPUT * (1 + per_finger(m1, "gmb") / per_finger(m1, "gm"))
    r1_eff_needed = a_cg * (1 + gm1_star * rf) / (gm1_star * rf)
    r1_group = find_group(cells, *design.R1)
    r1 = string_value(r1_group)
    i_r1 = (vdd - design.X1_LEVEL) / r1
    i_m1p = design.I_INPUT - i_r1
    r_m1p = per_finger(design.M1P, "id") / per_finger(design.M1P, "gds") / i_m1p
    write(f"  gm1/ID1 = {m1.gm_id:g} S/A, ID1 = {design.I_INPUT * 1e3:.2f} mA: "
          f"gm1* = {gm1_star * 1e3:.1f} mS")
    write(f"  R1eff = A_CG*(1+gm1*RF)/(gm1*RF) = {r1_eff_needed:.0f} ohm")
    write(f"  R1 drop to x1 = {design.X1_LEVEL:g} V: I(R1) = {i_r1 * 1e3:.2f} mA, "
          f"M1P carries {i_m1p * 1e3:.2f} mA at 1/gds = {r_m1p:.0f} ohm")
    if r_m1p > r1_eff_needed:
        write(f"  R1 for that R1eff beside M1P: {parallel(r1_eff_needed, -r_m1p):.0f} ohm")
    else:
        write("  M1P alone is below that R1eff: no R1 reaches it")
    write(f"  R1 in the cells (for f2, see the sweep): {describe(r1_group, r1)}, "
          f"R1eff = {parallel(r1, r_m1p):.0f} ohm")
    r2_group = find_group(cells, *design.R2)
    r2 = string_value(r2_group)
    i_r2 = (vdd - design.X2_LEVEL) / r2
    i_bleed = design.I_GAIN - i_r2
    write(f"  gm2 = {gm2 * 1e3:.1f} mS; R2 in the cells: {describe(r2_group, r2)}")
    write(f"  drop to x2 = {design.X2_LEVEL:g} V: I(R2) = {i_r2 * 1e3:.2f} mA through the "
          f"cascode, the bleed feeds its source with {i_bleed * 1e3:.2f} mA at gm/ID "
          f"{design.MP2.gm_id:g}: A_CS = gm2*R2 = {gm2 * r2:.2f}")

    report.heading("STEP 5  SWEEP OF gm1/ID1 AND R1 (tt, other stages fixed)")
    currents = {"xm1a": design.I_INPUT, "xmb1a": design.I_INPUT, "xm1pa": i_m1p,
                "xm2a": design.I_GAIN, "xm2ca": i_r2, "xmp2a": i_bleed,
                "xm3a": design.I_FOLLOWER, "xmb3a": design.I_FOLLOWER}

    def total(stage, quantity):
        return currents[stage.group] / per_finger(stage, "id_w") / groups[stage.group].finger \
            * per_finger(stage, quantity)
    cin_fixed = (design.PHOTODIODE + cmim(find_group(cells, *design.CF)) + design.WIRE_INA
                 + total(design.MB1, "cdd"))
    c2_fixed = design.WIRE_X1 + total(design.M1P, "cdd") + total(design.M2, "cgg")
    sweep(n_table, groups[m1.group], rf, r1, r_m1p, a_sf * gm2 * r2_eff, cin_fixed, c2_fixed,
          write)

    report.heading("STEP 6  WIDTHS FROM ID/W")
    write(f"  {'device':20s} {'gm/ID':>6s} {'L':>6s} {'ID mA':>7s} {'ID/W A/m':>9s} "
          f"{'W um':>7s} {'fingers':>8s} {'cells':>6s}")
    for stage in design.SIGNAL_PATH:
        group = groups[stage.group]
        density = per_finger(stage, "id_w")
        exact = currents[stage.group] / (density * group.finger)
        write(f"  {stage.role:20s} {stage.gm_id:6.2f} {group.l:6.2f} "
              f"{currents[stage.group] * 1e3:7.2f} {density * 1e6:9.2f} "
              f"{exact * group.finger:7.1f} {exact:8.2f} {group.count * group.ng:3d} x {group.finger:g}")


def sweep(table, m1_group, rf, r1_cells, r_m1p, a_cs_sf, cin_fixed, c2_fixed, write):
    m1 = design.M1
    gm_id_values = sorted({7.0, 8.0, m1.gm_id, 11.0, 13.0, 15.0})
    r1_values = [r1_cells * factor for factor in (0.7, 0.85, 1.0, 1.15, 1.3)]

    write("  bandwidth sqrt((1+T0)*f_in*f2) in GHz / T0; * marks the cells' point")
    write("  " + f"{'gm1/ID1':>8s} " + " ".join(f"R1 = {r:5.0f} " for r in r1_values))
    for gm_id in gm_id_values:
        try:
            per = {q: table.lookup(q, gm_id, m1_group.l, m1_group.finger, m1.vds)
                   for q in ("id_w", "gm", "gmb", "cgg", "cdd")}
        except TableError:
            write(f"  {gm_id:8.2f} not reached at L = {m1_group.l:g} um")
            continue
        fingers = design.I_INPUT / (per["id_w"] * m1_group.finger)
        gm1_star = gm_id * design.I_INPUT * (1 + per["gmb"] / per["gm"])
        f_in = gm1_star / (2 * math.pi * (cin_fixed + fingers * (per["cgg"] + per["cdd"])))
        c2 = c2_fixed + fingers * per["cdd"]
        cells = []
        for r1 in r1_values:
            r1_eff = parallel(r1, r_m1p)
            t0 = gm1_star * rf / (1 + gm1_star * rf) * r1_eff * a_cs_sf / rf
            bandwidth = math.sqrt((1 + t0) * f_in / (2 * math.pi * r1_eff * c2))
            chosen = "*" if gm_id == m1.gm_id and r1 == r1_cells else " "
            cells.append(f"{bandwidth / 1e9:5.2f}/{t0:4.2f}{chosen}")
        write(f"  {gm_id:8.2f} " + " ".join(cells))
