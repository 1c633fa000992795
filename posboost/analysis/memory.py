"""1T1C cell: charge sharing, retention, the stored level under body effect and the word line's coupling.

Every quantity is in SI units (F, V, A, s). The first four functions are those of the Exercise session of
16 June 2009, Ex. 2; the kick and the fall step are the terms that it leaves out.
"""

import math

from .values import nonnegative, number, positive


def share(c_cell, c_bitline, v_cell, v_bitline):
    """Change of the bit line when the cell joins it (Ex. 2.1)."""
    c_cell = positive("c_cell", c_cell)
    c_bitline = positive("c_bitline", c_bitline)
    v_cell = number("v_cell", v_cell)
    v_bitline = number("v_bitline", v_bitline)
    return c_cell * (v_cell - v_bitline) / (c_cell + c_bitline)


def retention_time(c_cell, leakage, loss):
    """Time for a constant leakage to take `loss` volts off the cell (Ex. 2.2)."""
    return positive("c_cell", c_cell) * positive("loss", loss) / positive("leakage", leakage)


def threshold(v_source_body, vt0, gamma, phi2):
    """Threshold with body effect; phi2 is 2 phi_F."""
    v_source_body = number("v_source_body", v_source_body)
    vt0 = number("vt0", vt0)
    gamma = nonnegative("gamma", gamma)
    phi2 = positive("phi2", phi2)
    if v_source_body + phi2 < 0:
        raise ValueError(f"v_source_body = {v_source_body} forward-biases the source beyond 2 phi_F = {phi2}")
    return vt0 + gamma * (math.sqrt(v_source_body + phi2) - math.sqrt(phi2))


def stored_roots(v_gate, v_bitline, vt0, gamma, phi2):
    """Both roots of the squared equation V = v_gate - Vt(V), the physical one first (Ex. 2.3).

    Squaring gamma sqrt(V + phi2) = VA - V admits a root with VA - V < 0, which does not solve the equation
    before squaring, so it comes second.
    """
    v_gate = number("v_gate", v_gate)
    number("v_bitline", v_bitline)
    vt0 = number("vt0", vt0)
    gamma = nonnegative("gamma", gamma)
    phi2 = positive("phi2", phi2)

    va = v_gate - vt0 + gamma * math.sqrt(phi2)
    b = 2 * va + gamma ** 2
    c = va ** 2 - phi2 * gamma ** 2
    discriminant = b ** 2 - 4 * c
    if discriminant < 0:
        raise ValueError(f"a gate at {v_gate} V charges no cell with vt0 = {vt0} V")
    low = (b - math.sqrt(discriminant)) / 2
    high = (b + math.sqrt(discriminant)) / 2
    if va - low < -1e-12:
        raise ValueError(f"a gate at {v_gate} V charges no cell with vt0 = {vt0} V")
    return low, high


def stored_high(v_gate, v_bitline, vt0, gamma, phi2):
    """Level of a '1' written through an nFET pass device once its current has died away (Ex. 2.3).

    The cell follows the bit line until the device cuts off at v_gate - Vt(V).
    """
    physical, _ = stored_roots(v_gate, v_bitline, vt0, gamma, phi2)
    if physical <= 0:
        raise ValueError(f"a gate at {v_gate} V does not turn the pass device on")
    return min(physical, float(v_bitline))


def coupling_step(c_coupling, c_node, dv_aggressor):
    """Step on an isolated node when a line coupled to it moves by dv_aggressor (Ex. 2.4)."""
    c_coupling = positive("c_coupling", c_coupling)
    c_node = positive("c_node", c_node)
    return c_coupling / (c_coupling + c_node) * number("dv_aggressor", dv_aggressor)


def kick(c_channel, c_overlap, v_word_line, v_bitline, vt, c_bitline, c_cell):
    """Rise of the bit line and the cell together when the word line rises.

    The channel charge C_ox W L (VWL - VBL - Vt) and both overlaps' charge come from the joined nodes while
    the pass device is on, so they spread over CBL + Cs. A word line below VBL + Vt forms no channel.
    """
    c_channel = nonnegative("c_channel", c_channel)
    c_overlap = nonnegative("c_overlap", c_overlap)
    v_word_line = number("v_word_line", v_word_line)
    v_bitline = number("v_bitline", v_bitline)
    vt = number("vt", vt)
    c_bitline = positive("c_bitline", c_bitline)
    c_cell = positive("c_cell", c_cell)
    overdrive = max(0.0, v_word_line - v_bitline - vt)
    return (c_channel * overdrive + 2 * c_overlap * v_word_line) / (c_bitline + c_cell)


def read_step(c_cell, c_bitline, v_cell, v_bitline, kick_v):
    """Bit line change on a read, with the kick; the folded reference line moves by neither."""
    return share(c_cell, c_bitline, v_cell, v_bitline) + number("kick_v", kick_v)


def fall_step(c_overlap, c_node, v_node, vt, v_word_line, c_channel=0.0, channel_share=0.0):
    """Step on the cell when the word line falls from v_word_line to 0 V.

    Until the word line is a threshold above the cell, the device is on and the bit line holds the cell. The
    rest of the fall couples through the source overlap alone, which is Ex. 2.4 where the cell sits at the
    device's cut-off, as there. A slow fall returns the channel charge C_ox W L (VWL - V - Vt) to the bit
    line; a fast one pushes part of it, channel_share, into the cell (about half for an edge much faster
    than the channel's transit).
    """
    v_node = number("v_node", v_node)
    vt = number("vt", vt)
    v_word_line = nonnegative("v_word_line", v_word_line)
    c_channel = nonnegative("c_channel", c_channel)
    channel_share = number("channel_share", channel_share)
    if not 0 <= channel_share <= 1:
        raise ValueError(f"channel_share = {channel_share} is not a fraction")
    swing = min(v_word_line, max(0.0, v_node + vt))
    channel = c_channel * max(0.0, v_word_line - v_node - vt) * channel_share
    return coupling_step(c_overlap, c_node, -swing) - channel / (positive("c_node", c_node) + c_overlap)
