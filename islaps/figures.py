import numpy as np

from .touchstone import BadResult

STEP_DEG = 11.25


def phase_deg(transmission):
    return np.degrees(np.angle(transmission))


def lag_deg(reference, state):
    """Phase by which state lags reference, wrapped into [0, 360)."""
    return np.mod(np.asarray(reference) - np.asarray(state), 360.0)


def wrap_signed(degrees):
    """Wrapped into (-180, 180]."""
    wrapped = np.mod(np.asarray(degrees, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(wrapped == -180.0, 180.0, wrapped)


def gain_db(transmission):
    return 20 * np.log10(np.abs(transmission))


def phase_errors(phases):
    """e_n of each state against n x 11.25 degrees; phases[0] is the reference state."""
    phases = np.asarray(phases, dtype=float)
    states = np.arange(len(phases))
    return wrap_signed(lag_deg(phases[0], phases) - STEP_DEG * states)


def rms_phase_error(phases):
    errors = phase_errors(phases)[1:]
    return float(np.sqrt(np.mean(errors ** 2)))


def band_rms_phase_error(frequencies, phases):
    """Worst RMS phase error over the band and its frequency; phases is states x points."""
    phases = np.asarray(phases, dtype=float)
    errors = np.array([rms_phase_error(phases[:, point]) for point in range(phases.shape[1])])
    point = int(np.argmax(errors))
    return float(errors[point]), float(frequencies[point])


def least_step(lags):
    """Least step in lag from state n to state n+1 and that n; lags are behind state 0, one per state."""
    lags = np.asarray(lags, dtype=float)
    if lags.ndim != 1 or len(lags) < 2:
        raise BadResult(f"lags of shape {lags.shape}, expected one for each of two or more states")
    if not np.all(np.isfinite(lags)):
        raise BadResult(f"the lag of state {np.flatnonzero(~np.isfinite(lags))[0]} is not a number")
    steps = wrap_signed(np.diff(lags))
    state = int(np.argmin(steps))
    return float(steps[state]), state


def band_least_step(frequencies, lags):
    """Least step over the band, its n and its frequency; lags is states x points."""
    lags = np.asarray(lags, dtype=float)
    if lags.ndim != 2 or lags.shape[1] != len(frequencies):
        raise BadResult(f"lags of shape {lags.shape} for {len(frequencies)} frequencies")
    steps = [least_step(lags[:, point]) for point in range(lags.shape[1])]
    point = int(np.argmin([step for step, _ in steps]))
    step, state = steps[point]
    return step, state, float(frequencies[point])


def rms_gain_error(gains):
    return float(np.std(np.asarray(gains, dtype=float)))


def worst_loss(gains):
    """Largest loss and the state that has it."""
    gains = np.asarray(gains, dtype=float)
    state = int(np.argmin(gains))
    return float(-gains[state]), state


def return_loss(reflections):
    """Least return loss over every state and point; reflections is states x points."""
    return float(np.min(-20 * np.log10(np.abs(np.asarray(reflections)))))


def agreement(model_lags, transistor_lags):
    differences = wrap_signed(np.asarray(model_lags) - np.asarray(transistor_lags))
    return float(np.sqrt(np.mean(differences ** 2)))


def state_figures(networks, centre):
    """The figures of the specification from the 32 state two-ports, state n at index n."""
    if len(networks) != 32:
        raise BadResult(f"{len(networks)} states, expected 32")
    transmission = np.array([network.s[:, 1, 0] for network in networks])
    phases = phase_deg(transmission[:, centre])
    gains = gain_db(transmission[:, centre])
    loss, state = worst_loss(gains)
    bit180 = lag_deg(phase_deg(transmission[0]), phase_deg(transmission[16]))
    band_error, band_frequency = band_rms_phase_error(networks[0].f, phase_deg(transmission))
    band_lags = lag_deg(phase_deg(transmission[0]), phase_deg(transmission))
    step, step_state = least_step(band_lags[:, centre])
    band_step, band_step_state, band_step_frequency = band_least_step(networks[0].f, band_lags)
    return {
        "rms_phase_error_deg": rms_phase_error(phases),
        "rms_gain_error_db": rms_gain_error(gains),
        "worst_loss_db": loss,
        "worst_loss_state": state,
        "return_loss_in_db": return_loss([network.s[:, 0, 0] for network in networks]),
        "return_loss_out_db": return_loss([network.s[:, 1, 1] for network in networks]),
        "bit180_min_deg": float(np.min(bit180)),
        "bit180_max_deg": float(np.max(bit180)),
        "band_rms_phase_error_deg": band_error,
        "band_rms_phase_error_ghz": band_frequency / 1e9,
        "least_step_deg": step,
        "least_step_state": step_state,
        "band_least_step_deg": band_step,
        "band_least_step_state": band_step_state,
        "band_least_step_ghz": band_step_frequency / 1e9,
    }


def print_figures(values):
    """One 'name = number' line per figure, as the sign-off benches read them."""
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
