# ==============================================================================
# lptv.py      periodic steady state and harmonic transfer functions
# ==============================================================================

import numpy as np
from scipy.linalg import expm


class ModelError(Exception):
    pass


def state_matrices(network):
    """(t_k, tau_k, A_k, C^-1 B_k, E_k) for every segment, A_k = -C^-1 G_k and E_k = exp(A_k tau_k)."""
    cap = network.capacitance
    if np.linalg.cond(cap) > 1e12:
        raise ModelError("the capacitance matrix is singular: a node has no capacitance")
    inverse = np.linalg.inv(cap)
    states = []
    for segment in network.segments:
        a = -inverse @ segment.conductance
        b = inverse @ segment.injection
        states.append((segment.start, segment.length, a, b, expm(a * segment.length)))
    return states


def harmonic_transfer(network, f_in, harmonic, states=None):
    """H_n(f): output at f + n fLO per unit input phasor at f, exactly.

    With u = exp(j w t), the steady state is x(t) = exp(j w t) z(t) with z
    periodic. Over segment k, with P_k = (j w - A_k)^-1 B_k,

        z(t_k + s) = exp((A_k - j w) s) (z_k - P_k) + P_k,

    so z_{k+1} = Phi_k z_k + (I - Phi_k) P_k with Phi_k = exp(-j w tau_k) E_k,
    and z_0 follows from z_K = z_0. The output coefficient is

        Y_n = 1/T sum_k exp(-j n w0 t_k) [ C_out F_k^-1 (exp(F_k tau_k) - I) (z_k - P_k)
                                          + C_out P_k int_0^tau_k exp(-j n w0 s) ds ]

    with F_k = A_k - j (w + n w0). f_in and harmonic are arrays of one shape
    (or scalars); the result has that shape followed by (outputs, sources).
    """
    if states is None:
        states = state_matrices(network)
    f_in, harmonic = np.broadcast_arrays(np.asarray(f_in, dtype=float), np.asarray(harmonic, dtype=int))
    shape = f_in.shape
    f_in = f_in.ravel()
    harmonic = harmonic.ravel()

    size = network.capacitance.shape[0]
    sources = states[0][3].shape[1]
    eye = np.eye(size)
    w0 = 2 * np.pi * network.flo
    w = 2 * np.pi * f_in
    w_out = w + harmonic * w0
    period = network.period
    c_out = network.outputs

    # particular solutions and propagators
    particular, propagator = [], []
    for _, length, a, b, e in states:
        shifted = 1j * w[:, None, None] * eye - a
        try:
            particular.append(np.linalg.solve(shifted, np.broadcast_to(b, (len(w),) + b.shape)))
        except np.linalg.LinAlgError:
            raise ModelError("an input frequency sits on a natural frequency of a segment") from None
        propagator.append(np.exp(-1j * w * length)[:, None, None] * e)

    # periodic start
    monodromy = np.broadcast_to(eye, (len(w), size, size)).astype(complex)
    rest = np.zeros((len(w), size, sources), dtype=complex)
    for phi, p in zip(propagator, particular):
        monodromy = phi @ monodromy
        rest = phi @ (rest - p) + p
    try:
        z = np.linalg.solve(eye - monodromy, rest)
    except np.linalg.LinAlgError:
        raise ModelError("no periodic steady state: an undamped mode at this frequency") from None

    # output coefficients
    result = np.zeros((len(w), c_out.shape[0], sources), dtype=complex)
    for (start, length, a, _, e), phi, p in zip(states, propagator, particular):
        f_matrix = a[None] - 1j * w_out[:, None, None] * eye
        weights = np.swapaxes(np.linalg.solve(np.swapaxes(f_matrix, 1, 2),
                                              np.broadcast_to(c_out.T, (len(w),) + c_out.T.shape)), 1, 2)
        grown = np.exp(-1j * w_out * length)[:, None, None] * e - eye
        nw = harmonic * w0
        with np.errstate(divide="ignore", invalid="ignore"):
            mean = np.where(harmonic == 0, length, (np.exp(-1j * nw * length) - 1) / (-1j * nw))
        term = weights @ grown @ (z - p) + c_out @ p * mean[:, None, None]
        result += np.exp(-1j * nw * start)[:, None, None] * term
        z = phi @ (z - p) + p
    result /= period
    return result.reshape(shape + result.shape[1:])


def truncated_transfer(network, f_in, harmonics):
    """H_n(f) from the harmonic transfer matrix cut at |n| <= harmonics.

    With G(t) = sum_m G_m exp(j m w0 t) and B(t) likewise, the harmonics X_n
    of the node voltages at f + n fLO obey

        j (w + n w0) C X_n + sum_m G_(n-m) X_m = B_n.

    The switching edges make G_m fall as 1/m, so the sum converges slowly;
    this is a check on harmonic_transfer, not a way to run the model.
    Returns an array (2 harmonics + 1, outputs, sources) for n = -harmonics..harmonics.
    """
    size = network.capacitance.shape[0]
    sources = network.segments[0].injection.shape[1]
    w0 = 2 * np.pi * network.flo
    period = network.period
    orders = np.arange(-2 * harmonics, 2 * harmonics + 1)

    def coefficients(matrices):
        total = np.zeros((len(orders),) + matrices[0].shape, dtype=complex)
        for segment, matrix in zip(network.segments, matrices):
            with np.errstate(divide="ignore", invalid="ignore"):
                weight = np.where(
                    orders == 0, segment.length,
                    (np.exp(-1j * orders * w0 * (segment.start + segment.length))
                     - np.exp(-1j * orders * w0 * segment.start)) / (-1j * orders * w0))
            total += weight[:, None, None] * matrix[None] / period
        return total

    g = coefficients([segment.conductance for segment in network.segments])
    b = coefficients([segment.injection for segment in network.segments])
    count = 2 * harmonics + 1
    w = 2 * np.pi * f_in
    system = np.zeros((count * size, count * size), dtype=complex)
    drive = np.zeros((count * size, sources), dtype=complex)
    for row in range(count):
        n = row - harmonics
        rows = slice(row * size, (row + 1) * size)
        drive[rows] = b[n + 2 * harmonics]
        for column in range(count):
            m = column - harmonics
            block = g[n - m + 2 * harmonics].copy()
            if n == m:
                block = block + 1j * (w + n * w0) * network.capacitance
            system[rows, column * size:(column + 1) * size] = block
    voltages = np.linalg.solve(system, drive).reshape(count, size, sources)
    return np.einsum("rv,nvs->nrs", network.outputs, voltages)
