#!/usr/bin/env python3
"""Numbers quoted for S1 to S3 in doc/design_review.rst, from fixed inputs."""

import math

BOLTZMANN_OVER_Q = 8.617333262e-5


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def quadrature(*terms):
    return math.sqrt(sum(term * term for term in terms))


# regularized incomplete gamma

def _lower_series(a, x):
    term = total = 1.0 / a
    n = a
    while abs(term) > abs(total) * 1e-17:
        n += 1.0
        term *= x / n
        total += term
    return total * math.exp(-x + a * math.log(x) - math.lgamma(a))


def _upper_fraction(a, x):
    tiny = 1e-300
    b = x + 1.0 - a
    c = 1.0 / tiny
    d = 1.0 / b
    h = d
    for i in range(1, 10000):
        an = -i * (i - a)
        b += 2.0
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1.0 / d
        delta = d * c
        h *= delta
        if abs(delta - 1.0) < 1e-16:
            break
    return h * math.exp(-x + a * math.log(x) - math.lgamma(a))


def gamma_p(a, x):
    if x <= 0.0:
        return 0.0
    if x < a + 1.0:
        return _lower_series(a, x)
    return 1.0 - _upper_fraction(a, x)


def gamma_q(a, x):
    if x <= 0.0:
        return 1.0
    if x < a + 1.0:
        return 1.0 - _lower_series(a, x)
    return _upper_fraction(a, x)


def chi2_below(dof, x):
    return gamma_p(dof / 2.0, x / 2.0)


def chi2_above(dof, x):
    return gamma_q(dof / 2.0, x / 2.0)


def one_in(p):
    return f"1 in {1.0 / p:,.0f}"


# S1: start-up from the gate line at 0 V, ss, -40 C

def case_s1():
    print("S1")
    vdd = 1.8
    gate_line = 0.58
    common_mode = 0.81
    vsg_lvt = 0.63
    vsg_standard = 1.09
    vt = thermal_voltage(-40)
    print(f"  VSG at the operating point       {vdd - gate_line:.2f} V, with the line at 0 V {vdd:.2f} V")
    print(f"  excess VSG                       {gate_line:.2f} V")
    print(f"  tail headroom, lvt pair          {vdd - common_mode - vsg_lvt:.2f} V")
    print(f"  tail headroom, standard pair     {vdd - common_mode - vsg_standard:.2f} V")
    decade = vt * math.log(10)
    print(f"  VT ln 10 at -40 C                {decade * 1e3:.1f} mV")
    for slope in (1.3, 1.5):
        per_decade = decade + slope * decade
        spare = vdd - common_mode - vsg_lvt - 0.1
        print(f"  n = {slope}: headroom lost per decade {per_decade * 1e3:.0f} mV, "
              f"decades to 0.1 V left {spare / per_decade:.1f}")
    print(f"  R_bias drop at the operating point, VT ln 4   {vt * math.log(4) * 1e3:.1f} mV")


# S2: stretch sizing against the +-0.6 C rows, -40 C

PNP_TERM = 0.35
R_TERM = 0.53
RESIDUAL_TERM = 0.15
BIAS_TERM = 0.10
LEAKAGE_TERM = 0.05
CURVATURE = 0.15
STRETCH_LIMIT = 0.6
PNP_UNITS = 12
R_GATE_AREA = 9 * 5 * 11.7 * 18.8
TRIM_GATE_AREA = 63 * 8 * 20
AREA_ROW = 50000.0
# site of one PNP unit in tsense_pnp_array, drawn pitch 7.24 um
PNP_SITE_AREA = 7.24 ** 2


def case_s2():
    print("S2")
    s_dvbe = 3437.0
    r_recomputed = 3 * thermal_voltage(-40) * 0.26e-2 * s_dvbe
    print(f"  r term from 3 VT 0.26 % S          {r_recomputed:.3f} C (budget uses {R_TERM})")
    others = quadrature(RESIDUAL_TERM, BIAS_TERM, LEAKAGE_TERM)

    binding = quadrature(PNP_TERM, R_TERM, others)
    print(f"  binding random total             {binding:.3f} C, with curvature {binding + CURVATURE:.3f} C")

    planned_r = 0.42
    planned = quadrature(PNP_TERM, planned_r, others)
    print(f"  planned stretch random total     {planned:.3f} C, with curvature {planned + CURVATURE:.3f} C")
    print(f"  planned stretch with 0.04 C      {planned + 0.04:.3f} C")
    print(f"  planned stretch r area           {(R_TERM / planned_r) ** 2:.2f} times")

    random_budget = STRETCH_LIMIT - CURVATURE
    r_needed = math.sqrt(random_budget ** 2 - PNP_TERM ** 2 - others ** 2)
    factor = (R_TERM / r_needed) ** 2
    print(f"  random budget                    {random_budget:.3f} C")
    print(f"  r term needed, 12 units          {r_needed:.4f} C")
    print(f"  r area factor                    {factor:.2f}")
    print(f"  r gate area                      {R_GATE_AREA:,.0f} um2 now, {R_GATE_AREA * factor:,.0f} um2 needed")
    print(f"  with trim units                  {R_GATE_AREA * factor + TRIM_GATE_AREA:,.0f} um2 of gate")

    # PNP units and r area together, least added area, PNP term as 1/sqrt(units)
    pnp_weight = PNP_TERM ** 2 * PNP_UNITS
    r_weight = R_TERM ** 2 * R_GATE_AREA
    room = random_budget ** 2 - others ** 2
    unit_cost = 2 * PNP_SITE_AREA
    scale = (math.sqrt(unit_cost * pnp_weight) + math.sqrt(r_weight)) / room
    units = scale * math.sqrt(pnp_weight / unit_cost)
    area = scale * math.sqrt(r_weight)
    print(f"  joint optimum                    {units:.1f} units a side, r gate {area:,.0f} um2")
    for units in (44, 48, 52):
        pnp = PNP_TERM * math.sqrt(PNP_UNITS / units)
        r_term = math.sqrt(room - pnp ** 2)
        r_area = R_GATE_AREA * (R_TERM / r_term) ** 2
        added = 2 * (units - PNP_UNITS) * PNP_SITE_AREA + r_area - R_GATE_AREA
        print(f"  {units} units a side: PNP {pnp:.3f} C, r {r_term:.3f} C, "
              f"r gate {r_area:,.0f} um2 ({r_area / R_GATE_AREA:.2f} times), added {added:,.0f} um2")


# S3: factor 1.5 on a sample sigma

FACTOR = 1.5
CORNERS = 3
TRIM_RUN_SECONDS = 10.0
CORES = 2


def sweep_temperatures(trim_temperature=85):
    temperatures = list(range(-40, 126, 15))
    if trim_temperature not in temperatures:
        temperatures.append(trim_temperature)
    return sorted(temperatures)


def miss_rate(samples, ratio=1.0):
    dof = samples - 1
    low = chi2_below(dof, dof / (FACTOR * ratio) ** 2)
    high = chi2_above(dof, dof * (FACTOR / ratio) ** 2)
    return low, high


def case_s3():
    print("S3")
    temperatures = sweep_temperatures()
    per_corner = len(temperatures) + 2
    figures = CORNERS * per_corner
    print(f"  sweep temperatures               {len(temperatures)}: {temperatures}")
    print(f"  figures                          {per_corner} a corner, {figures} in all")

    for samples in (30, 60):
        dof = samples - 1
        low, high = miss_rate(samples)
        both = low + high
        print(f"  {samples} samples: chi2({dof}) below {dof / FACTOR ** 2:.2f} p = {low:.3e} ({one_in(low)}), "
              f"above {dof * FACTOR ** 2:.2f} p = {high:.3e} ({one_in(high)})")
        print(f"    per figure {both:.3e} ({one_in(both)})")
        for count in (CORNERS, per_corner, figures):
            print(f"    any of {count} independent figures  {1 - (1 - both) ** count:.4f}")

    for samples in (30, 60):
        _, high = miss_rate(samples, ratio=1.34)
        print(f"  model 1.34 low, {samples} samples: fails {high:.3f} of seed sets")

    added = CORNERS * (60 - 30)
    minutes = added * TRIM_RUN_SECONDS / CORES / 60
    print(f"  added trim runs                  {added}, {minutes:.1f} min on {CORES} cores, "
          f"{2 * minutes:.1f} min if the halved-r fault repeats them")


if __name__ == "__main__":
    case_s1()
    case_s2()
    case_s3()
