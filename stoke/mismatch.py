"""Array DNL and SNDR with every unit drawn at the kit's libs.ref MIM mismatch, on the model."""

import numpy as np

from stoke import array, blocks, model
from stoke.post import run, setting

# libs.ref draws 2.8% over the root of the area in um2, 1.4% for the 2 um unit
SIGMA = 0.014
DRAWS = 200
SEED = 20180
DNL_LIMIT = 1.0
SETTLED = 1e-15

# Coupling that a bit may carry beyond its units, as a share of its units' capacitance. On the
# extracted arrays it runs from 0 (bit 2) to 1.14% (bits 6 and 7) at tt and to 1.38% at ff_hot,
# where the unit is smallest, so 2% leaves room for the corners. At tt it refuses a unit gained on
# bits 0 to 6 or lost on bits 0 to 5. On the larger bits one unit is within the spread of the
# coupling, and a count error there passes.
COUPLING_LIMIT = 0.02


def nominal_unit(arrays, main, extra, limit=COUPLING_LIMIT):
    """The unit capacitance: the smallest weight per unit over the bits of both arrays.

    Routing coupling to the top plate only adds to a weight, so the bit with the least of it
    per unit gives the unit, and every other bit keeps a positive excess that is not drawn.
    A bit whose excess is more than coupling can explain has lost or gained units, and is refused.
    """
    counts = main + extra
    unit = min(float(np.min(each.bits / counts)) for each in arrays)
    if unit <= 0:
        raise ValueError("a bit shows no weight")
    for name, each in zip("PN", arrays):
        share = (each.bits - unit * counts) / (unit * counts)
        wrong = np.flatnonzero(share > limit)
        if wrong.size:
            listed = ", ".join(f"bit {bit} ({each.bits[bit] * 1e15:.2f} fF on {counts[bit]} units, "
                               f"{share[bit]:.1%} over)" for bit in wrong)
            raise ValueError(f"{name} array: {listed} against a {unit * 1e15:.3f} fF unit; coupling "
                             f"explains at most {limit:.0%}, so a bit's units do not match its weight")
    return unit


def random_errors(main, extra, sigma, rng):
    """Relative error of every unit, as one vector a bit with its range units last."""
    return [sigma * rng.standard_normal(main[bit] + extra[bit]) for bit in range(model.BITS)]


def drawn(nominal, main, extra, unit, errors):
    """The array with each bit's units at unit times (1 + error), the coupling beyond its units
    kept as measured, and the range units drawn with the rest of their bit."""
    excess = nominal.bits - unit * (main + extra)
    bits = np.array([excess[bit] + unit * np.sum(1 + errors[bit]) for bit in range(model.BITS)])
    range_units = np.array([unit * np.sum(1 + errors[bit][main[bit]:]) for bit in range(model.BITS)])
    return model.Array(bits=bits, range_units=range_units, parasitic=nominal.parasitic,
                       time_constants=np.full(model.BITS, SETTLED), sampling=nominal.sampling)


def worst_dnl(positive, negative):
    """Worst |DNL| (LSB) from the differential top-plate weights of the two arrays."""
    dnl, _ = array.linearity(positive.bits / positive.total + negative.bits / negative.total)
    return array.worst(dnl)[0]


def converter(positive, negative, vref, celsius, vcm):
    """The model around the two arrays: switch, comparator and drivers ideal, kT/C noise kept."""
    switch = model.Switch([0.0, 2.0], [1e-9, 1e-9], 1e-30)
    comparator = model.Comparator(offset=0.0, noise=0.0, intercept=0.0, tau=1e-15)
    return model.Converter(p=positive, n=negative, switch=switch, comparator=comparator, vref=vref,
                           temperature=celsius + 273.15)


def monte_carlo(positive, negative, main, extra, vref, celsius, vcm, sigma=SIGMA, draws=DRAWS, seed=SEED):
    """(worst |DNL| of each draw, its SNDR near Nyquist, the unit) for arrays drawn unit by unit."""
    unit = nominal_unit((positive, negative), main, extra)
    rng = np.random.default_rng(seed)
    worst, sndr = np.zeros(draws), np.zeros(draws)
    for draw in range(draws):
        p = drawn(positive, main, extra, unit, random_errors(main, extra, sigma, rng))
        n = drawn(negative, main, extra, unit, random_errors(main, extra, sigma, rng))
        worst[draw] = worst_dnl(p, n)
        codes = model.sine_record(converter(p, n, vref, celsius, vcm), blocks.SINE_AMPLITUDE, blocks.SINE_CYCLES,
                                  blocks.SINE_POINTS, vcm, seed=seed + draw)
        sndr[draw] = model.spectrum(codes, blocks.SINE_CYCLES)["sndr_db"]
    return worst, sndr, unit


def summary(worst, sndr, limit=DNL_LIMIT):
    """Draws whose worst |DNL| reaches the limit, the 99th percentile of the worst |DNL| and the median SNDR."""
    worst, sndr = np.asarray(worst, float), np.asarray(sndr, float)
    if not len(worst) or len(worst) != len(sndr) or not np.all(np.isfinite(worst)) or not np.all(np.isfinite(sndr)):
        raise ValueError("the draws are empty, unequal or not finite")
    return {
        "dnl_1lsb_draws": int(np.count_nonzero(worst >= limit)),
        "dnl_p99_lsb": float(np.percentile(worst, 99)),
        "dnl_max_lsb": float(worst.max()),
        "sndr_median_db": float(np.median(sndr)),
        "sndr_min_db": float(sndr.min()),
    }


def figures(log, netlist, vref, celsius, vcm, sigma=SIGMA, draws=DRAWS):
    """Every printed figure, from the small-signal array log and the netlist's unit count."""
    positive, negative = blocks.arrays(log, netlist)
    main, extra = blocks.bit_units(netlist)
    worst, sndr, unit = monte_carlo(positive, negative, main, extra, vref, celsius, vcm, sigma, draws)
    coupling = max(float(np.max(each.bits - unit * (main + extra))) for each in (positive, negative))
    return {
        "sigma_pct": sigma * 100,
        "draws": draws,
        "unit_ff": unit * 1e15,
        "undrawn_coupling_max_ff": coupling * 1e15,
        "dnl_nominal_lsb": worst_dnl(positive, negative),
        **summary(worst, sndr),
    }


def report(folder, supply):
    log = blocks.simulate(blocks.BENCHES / "model_array.sp", folder / "array")
    found = figures(log, blocks.netlist_path(), setting("SIGNOFF_VREF"), setting("SIGNOFF_TEMP"),
                    setting("SIGNOFF_VCM"))
    print(f"units drawn at {SIGMA:.1%} around the weights at {setting('SIGNOFF_TEMP'):g} C, SNDR with an ideal "
          "switch, comparator and drivers and the kT/C noise of both top plates")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run("stoke.mismatch", report)
