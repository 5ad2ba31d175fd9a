import math
import sys

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")

# PASSIVES
# res_high_po_0p35 resistance per um of length (contacts included) and cap_mim_m3_1 capacitance per um2,
# from a 35 um resistor and a 1000 um2 capacitor simulated at each corner.
RESISTANCE_PER_UM = {"tt": 1022.5, "ss_cold": 1094.6, "ff_hot": 943.7}
MIM_PER_UM2 = {"tt": 2.024e-15, "ss_cold": 2.274e-15, "ff_hot": 1.788e-15}

LOAD_CAPACITANCE = 50e-12
LOAD_RESISTANCE = 300e3
WIRE_LOADS = {"gin": 10e-15, "fold1": 10e-15, "fold2": 10e-15, "mirror": 20e-15, "x1": 35e-15, "x2": 10e-15,
              "out": 20e-15}

# TARGETS
GBW_TARGET = 1.0e6
DAMPING_TARGET = 1.0 / math.sqrt(2.0)
PAIR_RATIO_MIN = 4.0
LEAD_ZERO_RATIO = 0.47
FAR_RATIO = 15.0
DOUBLET_FLOOR = 30e3
GBW_PROBE = 10e3
SOLVER_FREQUENCIES = np.logspace(4, 8, 241)

# FEED-FORWARD
# gmf stays at its 10 uA budget, so the feed-forward device keeps the width of the operating-point run.
GMF_REFERENCE_WIDTH = 6.8
GMF_WIDTH = 6.8

# OPERATING POINTS
# Scratch follower operating point of the sucra_core and sucra_amp23 schematics (choppers straight,
# ideal 1 uA bias currents, INP = VREF = VDD/2), one ngspice .op per corner.
# Each entry: id, gm, gds, gmbs, capbd, capbs, then the BSIM4 charge derivatives cgg cgd cgs cgb,
# cdg cdd cds cdb, csg csd css csb, cbg cbd cbs cbb (A, S and F).
FIELDS = 22
DEVICES = ("input", "input_ref", "input_other", "tail", "source_a", "source_b", "source_c", "pcascode_x1",
           "pcascode_mirror", "ncascode_x1", "ncascode_mirror", "mirror_x1_a", "mirror_x1_b", "mirror_x1_c",
           "mirror_x1_d", "mirror_diode_a", "mirror_diode_b", "mirror_diode_c", "mirror_diode_d", "switch_n",
           "switch_p", "demodulator", "mirror_chopper", "a2_x1", "a2_ref", "a2_tail", "a2_diode", "a2_load",
           "a3_driver", "a3_switch", "a3_sink", "feedforward")
OPERATING_POINTS = {
    "tt": {
        "input": (1.082e-06, 3.361e-05, 2.489e-07, 5.459e-06, 1.869e-13, 2.622e-13, 7.044e-12, -8.037e-16, -5.067e-12, -1.976e-12, -1.943e-12, 8.939e-16, 2.28e-12, -3.378e-13, -2.911e-12, 2.338e-16, 3.417e-12, -5.059e-13, -2.189e-12, -3.24e-16, -6.303e-13, 2.82e-12),
        "input_ref": (1.082e-06, 3.361e-05, 2.489e-07, 5.459e-06, 1.869e-13, 2.622e-13, 7.044e-12, -8.037e-16, -5.067e-12, -1.976e-12, -1.943e-12, 8.939e-16, 2.28e-12, -3.378e-13, -2.911e-12, 2.338e-16, 3.417e-12, -5.059e-13, -2.189e-12, -3.24e-16, -6.303e-13, 2.82e-12),
        "input_other": (1.082e-06, 3.361e-05, 2.489e-07, 5.459e-06, 1.869e-13, 2.622e-13, 7.044e-12, -8.037e-16, -5.067e-12, -1.976e-12, -1.943e-12, 8.939e-16, 2.28e-12, -3.378e-13, -2.911e-12, 2.338e-16, 3.417e-12, -5.059e-13, -2.189e-12, -3.24e-16, -6.303e-13, 2.82e-12),
        "tail": (2.165e-06, 2.562e-05, 1.1e-07, 6.16e-06, 1.451e-15, 1.885e-15, 6.035e-14, -1.626e-16, -5.399e-14, -6.196e-15, -2.041e-14, 1.878e-16, 2.583e-14, -5.606e-15, -3.035e-14, 5.15e-17, 3.863e-14, -8.329e-15, -9.584e-15, -7.671e-17, -1.047e-14, 2.013e-14),
        "source_a": (3.984e-06, 1.248e-05, 5.364e-05, 1.795e-06, 2.684e-14, 2.779e-14, 6.989e-12, -2.795e-12, -4.195e-12, 1.555e-15, -3.382e-12, 3.136e-12, 1.25e-12, -1.004e-12, -3.45e-12, 1.426e-12, 3.076e-12, -1.051e-12, -1.561e-13, -1.767e-12, -1.307e-13, 2.054e-12),
        "source_b": (3.984e-06, 1.552e-05, 3.589e-05, 2.486e-06, 2.568e-14, 2.684e-14, 6.437e-12, -1.913e-12, -4.361e-12, -1.629e-13, -2.935e-12, 2.167e-12, 1.608e-12, -8.4e-13, -3.142e-12, 9.044e-13, 3.161e-12, -9.232e-13, -3.605e-13, -1.159e-12, -4.07e-13, 1.926e-12),
        "source_c": (3.984e-06, 2.978e-05, 9.754e-07, 5.718e-06, 2.28e-14, 2.568e-14, 4.852e-12, -2.615e-14, -4.23e-12, -5.957e-13, -1.575e-12, 3.194e-14, 1.994e-12, -4.512e-13, -2.32e-12, 9.207e-15, 2.974e-12, -6.634e-13, -9.572e-13, -1.5e-14, -7.381e-13, 1.71e-12),
        "pcascode_x1": (1.819e-06, 2.834e-05, 2.352e-07, 5.841e-06, 7.821e-15, 9.138e-15, 9.722e-14, -2.017e-17, -4.731e-14, -4.988e-14, -1.921e-14, 2.3e-17, 2.4e-14, -4.815e-15, -2.874e-14, 6.166e-18, 3.593e-14, -7.202e-15, -4.927e-14, -8.997e-18, -1.262e-14, 6.19e-14),
        "pcascode_mirror": (1.819e-06, 2.834e-05, 2.352e-07, 5.841e-06, 7.82e-15, 9.138e-15, 9.722e-14, -2.011e-17, -4.731e-14, -4.989e-14, -1.921e-14, 2.294e-17, 2.4e-14, -4.815e-15, -2.874e-14, 6.148e-18, 3.593e-14, -7.202e-15, -4.927e-14, -8.971e-18, -1.262e-14, 6.19e-14),
        "ncascode_x1": (1.819e-06, 3.802e-05, 2.448e-07, 7.493e-06, 3.687e-15, 4.316e-15, 7.645e-14, -1.874e-16, -6.621e-14, -1.005e-14, -2.548e-14, 2.106e-16, 3.075e-14, -5.484e-15, -3.789e-14, 5.815e-17, 4.598e-14, -8.151e-15, -1.308e-14, -8.13e-17, -1.053e-14, 2.369e-14),
        "ncascode_mirror": (1.819e-06, 3.802e-05, 2.449e-07, 7.493e-06, 3.687e-15, 4.316e-15, 7.645e-14, -1.882e-16, -6.621e-14, -1.005e-14, -2.548e-14, 2.114e-16, 3.075e-14, -5.484e-15, -3.789e-14, 5.84e-17, 4.599e-14, -8.151e-15, -1.308e-14, -8.163e-17, -1.053e-14, 2.369e-14),
        "mirror_x1_a": (1.819e-06, 2.217e-05, 1.767e-07, 5.06e-06, 6.735e-15, 7.671e-15, 1.37e-12, -7.048e-14, -1.184e-12, -1.155e-13, -5.09e-13, 7.396e-14, 5.635e-13, -1.285e-13, -6.946e-13, 2.345e-14, 8.466e-13, -1.755e-13, -1.668e-13, -2.693e-14, -2.259e-13, 4.196e-13),
        "mirror_x1_b": (1.819e-06, 1.02e-05, 2.519e-05, 2.522e-06, 7.672e-15, 7.936e-15, 1.766e-12, -7.951e-13, -9.358e-13, -3.507e-14, -8.636e-13, 7.553e-13, 3.264e-13, -2.181e-13, -8.72e-13, 3.539e-13, 7.419e-13, -2.239e-13, -3.043e-14, -3.142e-13, -1.325e-13, 4.771e-13),
        "mirror_x1_c": (1.819e-06, 7.552e-06, 3.735e-05, 1.958e-06, 7.936e-15, 8.15e-15, 1.811e-12, -8.523e-13, -9.331e-13, -2.515e-14, -8.925e-13, 8.094e-13, 3.155e-13, -2.324e-13, -8.967e-13, 3.886e-13, 7.446e-13, -2.365e-13, -2.131e-14, -3.457e-13, -1.27e-13, 4.94e-13),
        "mirror_x1_d": (1.819e-06, 6.194e-06, 4.658e-05, 1.672e-06, 8.15e-15, 8.34e-15, 1.836e-12, -8.783e-13, -9.379e-13, -1.938e-14, -9.079e-13, 8.368e-13, 3.134e-13, -2.423e-13, -9.107e-13, 4.06e-13, 7.504e-13, -2.458e-13, -1.7e-14, -3.645e-13, -1.26e-13, 5.075e-13),
        "mirror_diode_a": (1.819e-06, 2.217e-05, 1.767e-07, 5.06e-06, 6.735e-15, 7.671e-15, 1.37e-12, -7.048e-14, -1.184e-12, -1.155e-13, -5.09e-13, 7.396e-14, 5.635e-13, -1.285e-13, -6.946e-13, 2.345e-14, 8.466e-13, -1.755e-13, -1.668e-13, -2.693e-14, -2.259e-13, 4.196e-13),
        "mirror_diode_b": (1.819e-06, 1.02e-05, 2.519e-05, 2.522e-06, 7.672e-15, 7.936e-15, 1.766e-12, -7.951e-13, -9.358e-13, -3.507e-14, -8.636e-13, 7.553e-13, 3.264e-13, -2.181e-13, -8.72e-13, 3.539e-13, 7.419e-13, -2.239e-13, -3.043e-14, -3.142e-13, -1.325e-13, 4.771e-13),
        "mirror_diode_c": (1.819e-06, 7.552e-06, 3.735e-05, 1.958e-06, 7.936e-15, 8.15e-15, 1.811e-12, -8.523e-13, -9.331e-13, -2.515e-14, -8.925e-13, 8.094e-13, 3.155e-13, -2.324e-13, -8.967e-13, 3.886e-13, 7.446e-13, -2.365e-13, -2.131e-14, -3.457e-13, -1.27e-13, 4.94e-13),
        "mirror_diode_d": (1.819e-06, 6.194e-06, 4.658e-05, 1.672e-06, 8.15e-15, 8.34e-15, 1.836e-12, -8.783e-13, -9.379e-13, -1.938e-14, -9.079e-13, 8.368e-13, 3.134e-13, -2.423e-13, -9.107e-13, 4.06e-13, 7.504e-13, -2.458e-13, -1.7e-14, -3.645e-13, -1.26e-13, 5.075e-13),
        "switch_n": (5.996e-15, 3.583e-14, 0.001276, 2.247e-15, 1.541e-15, 1.541e-15, 3.42e-15, -1.549e-15, -1.34e-15, -5.314e-16, -1.681e-15, 1.815e-15, -1.78e-17, -1.163e-16, -1.681e-15, 8.549e-16, 9.423e-16, -1.163e-16, -5.799e-17, -1.121e-15, 4.152e-16, 7.64e-16),
        "switch_p": (1.303e-15, 4.168e-15, 0.0002713, 3.684e-16, 1.62e-15, 1.62e-15, 1.04e-14, -5.18e-15, -4.634e-15, -5.856e-16, -5.156e-15, 5.591e-15, 3.828e-16, -8.172e-16, -5.156e-15, 2.795e-15, 3.178e-15, -8.172e-16, -8.774e-17, -3.206e-15, 1.074e-15, 2.22e-15),
        "demodulator": (1.819e-06, 2.239e-06, 0.0007153, 1.767e-07, 1.865e-15, 1.867e-15, 1.13e-14, -5.595e-15, -5.256e-15, -4.465e-16, -5.638e-15, 6.25e-15, 4.336e-16, -1.046e-15, -5.639e-15, 3.121e-15, 3.564e-15, -1.047e-15, -1.991e-17, -3.777e-15, 1.258e-15, 2.539e-15),
        "mirror_chopper": (1.819e-06, 2.619e-06, 0.001942, 4.033e-07, 1.095e-15, 1.095e-15, 2.008e-15, -9.792e-16, -7.051e-16, -3.239e-16, -1.002e-15, 1.31e-15, -1.672e-16, -1.406e-16, -1.002e-15, 6.521e-16, 4.906e-16, -1.406e-16, -4.042e-18, -9.827e-16, 3.818e-16, 6.05e-16),
        "a2_x1": (9.131e-07, 2.03e-05, 2.459e-07, 3.183e-06, 1.386e-15, 1.887e-15, 1.666e-14, -2.063e-18, -1.439e-14, -2.273e-15, -5.34e-15, 2.408e-18, 6.293e-15, -9.553e-16, -8.003e-15, 6.178e-19, 9.433e-15, -1.431e-15, -3.317e-15, -9.628e-19, -1.341e-15, 4.659e-15),
        "a2_ref": (1.224e-06, 2.626e-05, 3.155e-07, 4.101e-06, 1.398e-15, 1.887e-15, 1.703e-14, -2.541e-18, -1.484e-14, -2.187e-15, -5.502e-15, 2.962e-18, 6.481e-15, -9.816e-16, -8.245e-15, 7.637e-19, 9.714e-15, -1.47e-15, -3.287e-15, -1.184e-18, -1.35e-15, 4.639e-15),
        "a2_tail": (2.137e-06, 2.53e-05, 1.885e-07, 6.086e-06, 1.579e-15, 1.885e-15, 6.119e-14, -1.238e-15, -5.397e-14, -5.981e-15, -2.137e-14, 1.403e-15, 2.583e-14, -5.869e-15, -3.064e-14, 4.186e-16, 3.863e-14, -8.408e-15, -9.186e-15, -5.84e-16, -1.049e-14, 2.026e-14),
        "a2_diode": (1.059e-06, 1.069e-05, 5.509e-07, 2.397e-06, 4.966e-16, 6.078e-16, 1.958e-15, -7.91e-19, -1.393e-15, -5.64e-16, -5.246e-16, 1.046e-18, 6.813e-16, -1.578e-16, -7.842e-16, 2.821e-19, 1.02e-15, -2.358e-16, -6.487e-16, -5.372e-19, -3.083e-16, 9.576e-16),
        "a2_load": (1.079e-06, 1.085e-05, 5.307e-07, 2.429e-06, 4.904e-16, 6.078e-16, 1.957e-15, -6.307e-19, -1.393e-15, -5.641e-16, -5.242e-16, 8.351e-19, 6.811e-16, -1.577e-16, -7.841e-16, 2.24e-19, 1.02e-15, -2.358e-16, -6.489e-16, -4.283e-19, -3.082e-16, 9.575e-16),
        "a3_driver": (5.982e-05, 0.0006833, 2.78e-05, 0.0001508, 1.431e-14, 2.53e-14, 9.714e-14, -4.25e-18, -5.62e-14, -4.094e-14, -2.192e-14, 5.562e-18, 2.836e-14, -6.452e-15, -3.285e-14, 1.447e-18, 4.252e-14, -9.668e-15, -4.238e-14, -2.76e-18, -1.468e-14, 5.706e-14),
        "a3_sink": (4.613e-05, 0.0005282, 1.733e-06, 0.0001274, 1.715e-14, 2.609e-14, 1.099e-12, -4.264e-16, -9.864e-13, -1.122e-13, -3.711e-13, 4.929e-16, 4.72e-13, -1.014e-13, -5.556e-13, 1.294e-16, 7.072e-13, -1.518e-13, -1.723e-13, -1.959e-16, -1.928e-13, 3.654e-13),
        "feedforward": (1.069e-05, 6.338e-05, 1.904e-07, 1.535e-05, 3.09e-15, 4.546e-15, 3.092e-13, -2.523e-16, -2.878e-13, -2.11e-14, -1.063e-13, 2.892e-16, 1.349e-13, -2.891e-14, -1.589e-13, 7.648e-17, 2.021e-13, -4.321e-14, -4.399e-14, -1.134e-16, -4.911e-14, 9.322e-14),
        "a3_switch": (5.982e-05, 5.336e-05, 0.01695, 1.875e-05, 2.793e-14, 3.217e-14, 1.567e-13, -7.739e-14, -6.823e-14, -1.106e-14, -7.822e-14, 9.127e-14, 8.768e-15, -2.182e-14, -7.823e-14, 4.556e-14, 5.452e-14, -2.185e-14, -2.23e-16, -5.944e-14, 4.944e-15, 5.472e-14),
    },
    "ss_cold": {
        "input": (1.124e-06, 4.263e-05, 3.087e-07, 7.149e-06, 2.171e-13, 3.169e-13, 7.612e-12, -5.559e-16, -5.577e-12, -2.034e-12, -2.134e-12, 6.399e-16, 2.513e-12, -3.79e-13, -3.199e-12, 1.668e-16, 3.766e-12, -5.678e-13, -2.278e-12, -2.509e-16, -7.021e-13, 2.981e-12),
        "input_ref": (1.124e-06, 4.263e-05, 3.087e-07, 7.148e-06, 2.171e-13, 3.169e-13, 7.611e-12, -5.557e-16, -5.577e-12, -2.034e-12, -2.134e-12, 6.397e-16, 2.513e-12, -3.79e-13, -3.199e-12, 1.668e-16, 3.766e-12, -5.678e-13, -2.278e-12, -2.508e-16, -7.021e-13, 2.981e-12),
        "input_other": (1.124e-06, 4.263e-05, 3.087e-07, 7.148e-06, 2.171e-13, 3.169e-13, 7.612e-12, -5.557e-16, -5.577e-12, -2.034e-12, -2.134e-12, 6.397e-16, 2.513e-12, -3.79e-13, -3.199e-12, 1.668e-16, 3.766e-12, -5.678e-13, -2.278e-12, -2.508e-16, -7.021e-13, 2.981e-12),
        "tail": (2.248e-06, 3.025e-05, 1.617e-07, 7.343e-06, 1.733e-15, 2.097e-15, 6.224e-14, -5.055e-16, -5.552e-14, -6.215e-15, -2.146e-14, 5.782e-16, 2.653e-14, -5.645e-15, -3.148e-14, 1.658e-16, 3.959e-14, -8.269e-15, -9.298e-15, -2.386e-16, -1.059e-14, 2.013e-14),
        "source_a": (3.996e-06, 1.519e-05, 6.715e-05, 2.344e-06, 2.767e-14, 2.841e-14, 6.887e-12, -2.562e-12, -4.235e-12, -9.101e-14, -3.301e-12, 2.88e-12, 1.375e-12, -9.534e-13, -3.395e-12, 1.302e-12, 3.092e-12, -9.992e-13, -1.915e-13, -1.62e-12, -2.322e-13, 2.044e-12),
        "source_b": (3.996e-06, 1.919e-05, 4.489e-05, 3.224e-06, 2.675e-14, 2.767e-14, 6.229e-12, -1.59e-12, -4.36e-12, -2.794e-13, -2.765e-12, 1.812e-12, 1.73e-12, -7.77e-13, -3.027e-12, 7.494e-13, 3.143e-12, -8.659e-13, -4.379e-13, -9.713e-13, -5.132e-13, 1.922e-12),
        "source_c": (3.996e-06, 3.714e-05, 1.136e-06, 7.289e-06, 2.422e-14, 2.675e-14, 4.632e-12, -2.269e-14, -3.895e-12, -7.141e-13, -1.472e-12, 2.783e-14, 1.856e-12, -4.12e-13, -2.166e-12, 8.121e-15, 2.763e-12, -6.051e-13, -9.943e-13, -1.326e-14, -7.237e-13, 1.731e-12),
        "pcascode_x1": (1.748e-06, 3.329e-05, 3.063e-07, 6.882e-06, 8.559e-15, 9.705e-15, 8.841e-14, -2.365e-17, -3.447e-14, -5.392e-14, -1.429e-14, 2.714e-17, 1.781e-14, -3.545e-15, -2.135e-14, 7.409e-18, 2.663e-14, -5.293e-15, -5.277e-14, -1.09e-17, -9.972e-15, 6.275e-14),
        "pcascode_mirror": (1.748e-06, 3.328e-05, 3.013e-07, 6.88e-06, 8.53e-15, 9.705e-15, 8.837e-14, -2.168e-17, -3.442e-14, -5.393e-14, -1.427e-14, 2.489e-17, 1.778e-14, -3.539e-15, -2.132e-14, 6.778e-18, 2.66e-14, -5.286e-15, -5.278e-14, -9.986e-18, -9.96e-15, 6.275e-14),
        "ncascode_x1": (1.748e-06, 4.323e-05, 2.655e-07, 8.539e-06, 4.133e-15, 4.959e-15, 7.944e-14, -8.539e-17, -6.904e-14, -1.031e-14, -2.661e-14, 9.686e-17, 3.207e-14, -5.556e-15, -3.972e-14, 2.625e-17, 4.798e-14, -8.289e-15, -1.311e-14, -3.772e-17, -1.1e-14, 2.415e-14),
        "ncascode_mirror": (1.748e-06, 4.324e-05, 2.671e-07, 8.541e-06, 4.147e-15, 4.959e-15, 7.945e-14, -9.247e-17, -6.906e-14, -1.03e-14, -2.662e-14, 1.048e-16, 3.207e-14, -5.559e-15, -3.972e-14, 2.847e-17, 4.799e-14, -8.291e-15, -1.311e-14, -4.085e-17, -1.101e-14, 2.415e-14),
        "mirror_x1_a": (1.748e-06, 2.541e-05, 1.817e-07, 5.858e-06, 7.74e-15, 8.695e-15, 1.408e-12, -7.291e-14, -1.214e-12, -1.209e-13, -5.27e-13, 7.663e-14, 5.796e-13, -1.292e-13, -7.162e-13, 2.456e-14, 8.672e-13, -1.756e-13, -1.646e-13, -2.829e-14, -2.328e-13, 4.257e-13),
        "mirror_x1_b": (1.748e-06, 1.226e-05, 2.971e-05, 3.019e-06, 8.695e-15, 8.93e-15, 1.797e-12, -7.931e-13, -9.615e-13, -4.274e-14, -8.815e-13, 7.539e-13, 3.44e-13, -2.164e-13, -8.899e-13, 3.555e-13, 7.557e-13, -2.214e-13, -2.588e-14, -3.164e-13, -1.383e-13, 4.805e-13),
        "mirror_x1_c": (1.748e-06, 9.198e-06, 4.456e-05, 2.354e-06, 8.931e-15, 9.116e-15, 1.834e-12, -8.464e-13, -9.533e-13, -3.45e-14, -9.058e-13, 8.039e-13, 3.302e-13, -2.282e-13, -9.101e-13, 3.874e-13, 7.545e-13, -2.317e-13, -1.819e-14, -3.449e-13, -1.314e-13, 4.945e-13),
        "mirror_x1_d": (1.748e-06, 7.607e-06, 5.588e-05, 2.009e-06, 9.116e-15, 9.278e-15, 1.855e-12, -8.713e-13, -9.536e-13, -2.971e-14, -9.185e-13, 8.294e-13, 3.256e-13, -2.364e-13, -9.214e-13, 4.035e-13, 7.572e-13, -2.392e-13, -1.466e-14, -3.615e-13, -1.291e-13, 5.053e-13),
        "mirror_diode_a": (1.748e-06, 2.541e-05, 1.819e-07, 5.858e-06, 7.74e-15, 8.695e-15, 1.408e-12, -7.298e-14, -1.214e-12, -1.209e-13, -5.271e-13, 7.67e-14, 5.796e-13, -1.292e-13, -7.162e-13, 2.459e-14, 8.672e-13, -1.756e-13, -1.646e-13, -2.832e-14, -2.328e-13, 4.257e-13),
        "mirror_diode_b": (1.748e-06, 1.226e-05, 2.971e-05, 3.019e-06, 8.695e-15, 8.93e-15, 1.797e-12, -7.931e-13, -9.615e-13, -4.274e-14, -8.815e-13, 7.539e-13, 3.44e-13, -2.164e-13, -8.899e-13, 3.555e-13, 7.557e-13, -2.214e-13, -2.588e-14, -3.164e-13, -1.383e-13, 4.805e-13),
        "mirror_diode_c": (1.748e-06, 9.198e-06, 4.456e-05, 2.354e-06, 8.931e-15, 9.116e-15, 1.834e-12, -8.464e-13, -9.533e-13, -3.45e-14, -9.058e-13, 8.039e-13, 3.302e-13, -2.282e-13, -9.101e-13, 3.874e-13, 7.545e-13, -2.317e-13, -1.819e-14, -3.449e-13, -1.314e-13, 4.945e-13),
        "mirror_diode_d": (1.748e-06, 7.607e-06, 5.588e-05, 2.009e-06, 9.116e-15, 9.278e-15, 1.855e-12, -8.713e-13, -9.536e-13, -2.971e-14, -9.185e-13, 8.294e-13, 3.256e-13, -2.364e-13, -9.214e-13, 4.035e-13, 7.572e-13, -2.392e-13, -1.466e-14, -3.615e-13, -1.291e-13, 5.053e-13),
        "switch_n": (4.744e-18, 9.425e-17, 0.0002347, 7.163e-18, 1.779e-15, 1.779e-15, 3.065e-15, -1.448e-15, -1.059e-15, -5.583e-16, -1.466e-15, 1.708e-15, -1.242e-16, -1.178e-16, -1.466e-15, 8.193e-16, 7.648e-16, -1.178e-16, -1.327e-16, -1.079e-15, 4.181e-16, 7.938e-16),
        "switch_p": (1.344e-18, 1.5e-17, 6.648e-05, 1.942e-18, 1.719e-15, 1.719e-15, 5.039e-15, -2.749e-15, -7.966e-16, -1.493e-15, -1.939e-15, 2.989e-15, -7.295e-16, -3.21e-16, -1.939e-15, 1.495e-15, 7.613e-16, -3.171e-16, -1.161e-15, -1.735e-15, 7.648e-16, 2.131e-15),
        "demodulator": (1.748e-06, 3.203e-06, 0.0005883, 3.408e-07, 1.981e-15, 1.983e-15, 1.116e-14, -5.403e-15, -5.209e-15, -5.526e-16, -5.569e-15, 6.1e-15, 4.896e-16, -1.02e-15, -5.571e-15, 3.042e-15, 3.55e-15, -1.021e-15, -2.444e-17, -3.739e-15, 1.169e-15, 2.594e-15),
        "mirror_chopper": (1.748e-06, 4.098e-06, 0.001666, 6.869e-07, 1.258e-15, 1.259e-15, 2.005e-15, -9.604e-16, -7.309e-16, -3.138e-16, -1e-15, 1.289e-15, -1.353e-16, -1.535e-16, -1e-15, 6.423e-16, 5.117e-16, -1.536e-16, -4.553e-18, -9.71e-16, 3.545e-16, 6.21e-16),
        "a2_x1": (9.341e-07, 2.367e-05, 3.282e-07, 3.753e-06, 1.719e-15, 2.156e-15, 1.773e-14, -7.218e-18, -1.548e-14, -2.243e-15, -5.774e-15, 8.469e-18, 6.774e-15, -1.008e-15, -8.64e-15, 2.246e-18, 1.014e-14, -1.508e-15, -3.319e-15, -3.496e-18, -1.436e-15, 4.759e-15),
        "a2_ref": (1.295e-06, 3.157e-05, 4.327e-07, 4.988e-06, 1.741e-15, 2.156e-15, 1.815e-14, -1.025e-17, -1.598e-14, -2.151e-15, -5.954e-15, 1.201e-17, 6.979e-15, -1.037e-15, -8.903e-15, 3.206e-18, 1.045e-14, -1.55e-15, -3.289e-15, -4.965e-18, -1.444e-15, 4.738e-15),
        "a2_tail": (2.229e-06, 2.998e-05, 2.453e-07, 7.28e-06, 1.809e-15, 2.097e-15, 6.321e-14, -1.757e-15, -5.547e-14, -5.98e-15, -2.255e-14, 1.979e-15, 2.649e-14, -5.927e-15, -3.182e-14, 6.065e-16, 3.957e-14, -8.357e-15, -8.843e-15, -8.289e-16, -1.059e-14, 2.026e-14),
        "a2_diode": (1.102e-06, 1.348e-05, 5.371e-07, 2.995e-06, 4.804e-16, 6.222e-16, 1.742e-15, -1.367e-19, -1.104e-15, -6.373e-16, -4.219e-16, 1.845e-19, 5.444e-16, -1.226e-16, -6.32e-16, 4.857e-20, 8.156e-16, -1.837e-16, -6.878e-16, -9.636e-20, -2.557e-16, 9.436e-16),
        "a2_load": (1.127e-06, 1.369e-05, 5.332e-07, 3.037e-06, 4.741e-16, 6.222e-16, 1.742e-15, -1.129e-19, -1.104e-15, -6.373e-16, -4.218e-16, 1.525e-19, 5.442e-16, -1.226e-16, -6.319e-16, 4.001e-20, 8.155e-16, -1.836e-16, -6.878e-16, -7.959e-20, -2.556e-16, 9.435e-16),
        "a3_driver": (6.495e-05, 0.0008961, 3.569e-05, 0.0001966, 1.536e-14, 2.602e-14, 8.707e-14, -3.258e-18, -4.297e-14, -4.41e-14, -1.714e-14, 4.269e-18, 2.195e-14, -4.816e-15, -2.568e-14, 1.115e-18, 3.289e-14, -7.216e-15, -4.426e-14, -2.127e-18, -1.187e-14, 5.613e-14),
        "a3_sink": (5.145e-05, 0.0006591, 2.275e-06, 0.0001596, 1.996e-14, 2.915e-14, 1.128e-12, -5.268e-16, -1.013e-12, -1.147e-13, -3.839e-13, 6.083e-16, 4.834e-13, -1e-13, -5.746e-13, 1.606e-16, 7.241e-13, -1.497e-13, -1.699e-13, -2.421e-16, -1.943e-13, 3.645e-13),
        "feedforward": (1.081e-05, 7.752e-05, 2.377e-07, 1.866e-05, 3.58e-15, 5.058e-15, 3.13e-13, -2.895e-16, -2.894e-13, -2.338e-14, -1.079e-13, 3.316e-16, 1.357e-13, -2.816e-14, -1.612e-13, 8.814e-17, 2.032e-13, -4.207e-14, -4.392e-14, -1.302e-16, -4.957e-14, 9.361e-14),
        "a3_switch": (6.495e-05, 0.0001056, 0.01297, 2.917e-05, 2.889e-14, 3.317e-14, 1.557e-13, -7.544e-14, -6.725e-14, -1.303e-14, -7.77e-14, 8.939e-14, 7.956e-15, -1.964e-14, -7.772e-14, 4.45e-14, 5.291e-14, -1.969e-14, -2.867e-16, -5.845e-14, 6.381e-15, 5.236e-14),
    },
    "ff_hot": {
        "input": (1.047e-06, 2.648e-05, 2.033e-07, 4.239e-06, 1.544e-13, 2.087e-13, 6.613e-12, -1.26e-15, -4.714e-12, -1.898e-12, -1.809e-12, 1.355e-15, 2.12e-12, -3.121e-13, -2.71e-12, 3.559e-16, 3.177e-12, -4.672e-13, -2.094e-12, -4.505e-16, -5.834e-13, 2.678e-12),
        "input_ref": (1.047e-06, 2.648e-05, 2.033e-07, 4.239e-06, 1.544e-13, 2.087e-13, 6.613e-12, -1.261e-15, -4.714e-12, -1.898e-12, -1.809e-12, 1.355e-15, 2.12e-12, -3.121e-13, -2.71e-12, 3.56e-16, 3.177e-12, -4.672e-13, -2.094e-12, -4.506e-16, -5.834e-13, 2.678e-12),
        "input_other": (1.047e-06, 2.648e-05, 2.033e-07, 4.239e-06, 1.544e-13, 2.087e-13, 6.613e-12, -1.261e-15, -4.714e-12, -1.898e-12, -1.809e-12, 1.355e-15, 2.12e-12, -3.121e-13, -2.71e-12, 3.56e-16, 3.177e-12, -4.672e-13, -2.094e-12, -4.506e-16, -5.834e-13, 2.678e-12),
        "tail": (2.092e-06, 2.189e-05, 8.377e-08, 5.203e-06, 1.166e-15, 1.634e-15, 5.894e-14, -7.433e-17, -5.289e-14, -5.975e-15, -1.973e-14, 8.628e-17, 2.533e-14, -5.692e-15, -2.946e-14, 2.312e-17, 3.793e-14, -8.495e-15, -9.748e-15, -3.507e-17, -1.038e-14, 2.016e-14),
        "source_a": (3.961e-06, 1.041e-05, 4.393e-05, 1.437e-06, 2.575e-14, 2.697e-14, 7.035e-12, -2.949e-12, -4.177e-12, 9.089e-14, -3.422e-12, 3.305e-12, 1.168e-12, -1.051e-12, -3.475e-12, 1.509e-12, 3.069e-12, -1.102e-12, -1.371e-13, -1.865e-12, -6.01e-14, 2.062e-12),
        "source_b": (3.961e-06, 1.282e-05, 2.944e-05, 2.005e-06, 2.433e-14, 2.575e-14, 6.55e-12, -2.151e-12, -4.339e-12, -6.048e-14, -3.037e-12, 2.424e-12, 1.504e-12, -8.905e-13, -3.203e-12, 1.018e-12, 3.157e-12, -9.723e-13, -3.104e-13, -1.291e-12, -3.217e-13, 1.923e-12),
        "source_c": (3.961e-06, 2.46e-05, 9.36e-07, 4.689e-06, 2.114e-14, 2.433e-14, 4.956e-12, -2.951e-14, -4.428e-12, -4.987e-13, -1.627e-12, 3.587e-14, 2.071e-12, -4.803e-13, -2.397e-12, 1.025e-14, 3.093e-12, -7.065e-13, -9.328e-13, -1.66e-14, -7.361e-13, 1.685e-12),
        "pcascode_x1": (1.866e-06, 2.514e-05, 1.913e-07, 5.199e-06, 7.059e-15, 8.474e-15, 1.058e-13, -1.881e-17, -6e-14, -4.575e-14, -2.388e-14, 2.13e-17, 2.997e-14, -6.112e-15, -3.575e-14, 5.645e-18, 4.489e-14, -9.149e-15, -4.614e-14, -8.132e-18, -1.487e-14, 6.101e-14),
        "pcascode_mirror": (1.866e-06, 2.514e-05, 1.924e-07, 5.2e-06, 7.08e-15, 8.474e-15, 1.058e-13, -1.991e-17, -6.003e-14, -4.575e-14, -2.389e-14, 2.254e-17, 2.999e-14, -6.116e-15, -3.577e-14, 5.981e-18, 4.492e-14, -9.154e-15, -4.613e-14, -8.608e-18, -1.488e-14, 6.102e-14),
        "ncascode_x1": (1.866e-06, 3.259e-05, 2.461e-07, 6.481e-06, 3.152e-15, 3.601e-15, 7.433e-14, -5.165e-16, -6.428e-14, -9.538e-15, -2.483e-14, 5.732e-16, 2.981e-14, -5.552e-15, -3.658e-14, 1.634e-16, 4.459e-14, -8.171e-15, -1.292e-14, -2.201e-16, -1.012e-14, 2.326e-14),
        "ncascode_mirror": (1.866e-06, 3.259e-05, 2.412e-07, 6.48e-06, 3.141e-15, 3.601e-15, 7.428e-14, -4.575e-16, -6.427e-14, -9.55e-15, -2.478e-14, 5.083e-16, 2.981e-14, -5.54e-15, -3.656e-14, 1.442e-16, 4.458e-14, -8.167e-15, -1.294e-14, -1.95e-16, -1.012e-14, 2.326e-14),
        "mirror_x1_a": (1.866e-06, 1.944e-05, 1.865e-07, 4.4e-06, 5.62e-15, 6.498e-15, 1.344e-12, -7.582e-14, -1.162e-12, -1.056e-13, -4.991e-13, 7.926e-14, 5.502e-13, -1.304e-13, -6.785e-13, 2.506e-14, 8.311e-13, -1.777e-13, -1.662e-13, -2.849e-14, -2.189e-13, 4.137e-13),
        "mirror_x1_b": (1.866e-06, 8.647e-06, 2.148e-05, 2.137e-06, 6.498e-15, 6.783e-15, 1.74e-12, -8.003e-13, -9.158e-13, -2.386e-14, -8.49e-13, 7.593e-13, 3.115e-13, -2.218e-13, -8.571e-13, 3.541e-13, 7.313e-13, -2.283e-13, -3.386e-14, -3.131e-13, -1.27e-13, 4.739e-13),
        "mirror_x1_c": (1.866e-06, 6.315e-06, 3.16e-05, 1.65e-06, 6.783e-15, 7.019e-15, 1.79e-12, -8.595e-13, -9.181e-13, -1.265e-14, -8.812e-13, 8.158e-13, 3.037e-13, -2.382e-13, -8.852e-13, 3.907e-13, 7.375e-13, -2.43e-13, -2.384e-14, -3.47e-13, -1.231e-13, 4.939e-13),
        "mirror_x1_d": (1.866e-06, 5.132e-06, 3.925e-05, 1.407e-06, 7.019e-15, 7.235e-15, 1.819e-12, -8.859e-13, -9.269e-13, -6.128e-15, -8.987e-13, 8.445e-13, 3.042e-13, -2.5e-13, -9.013e-13, 4.09e-13, 7.463e-13, -2.541e-13, -1.9e-14, -3.676e-13, -1.235e-13, 5.102e-13),
        "mirror_diode_a": (1.866e-06, 1.944e-05, 1.863e-07, 4.4e-06, 5.62e-15, 6.498e-15, 1.344e-12, -7.575e-14, -1.162e-12, -1.056e-13, -4.99e-13, 7.918e-14, 5.502e-13, -1.304e-13, -6.785e-13, 2.503e-14, 8.311e-13, -1.777e-13, -1.663e-13, -2.846e-14, -2.189e-13, 4.136e-13),
        "mirror_diode_b": (1.866e-06, 8.647e-06, 2.148e-05, 2.137e-06, 6.498e-15, 6.783e-15, 1.74e-12, -8.003e-13, -9.158e-13, -2.387e-14, -8.49e-13, 7.593e-13, 3.115e-13, -2.218e-13, -8.571e-13, 3.541e-13, 7.313e-13, -2.283e-13, -3.386e-14, -3.131e-13, -1.27e-13, 4.739e-13),
        "mirror_diode_c": (1.866e-06, 6.315e-06, 3.16e-05, 1.65e-06, 6.783e-15, 7.019e-15, 1.79e-12, -8.595e-13, -9.181e-13, -1.265e-14, -8.812e-13, 8.158e-13, 3.037e-13, -2.382e-13, -8.852e-13, 3.907e-13, 7.375e-13, -2.43e-13, -2.384e-14, -3.47e-13, -1.231e-13, 4.939e-13),
        "mirror_diode_d": (1.866e-06, 5.132e-06, 3.925e-05, 1.407e-06, 7.019e-15, 7.235e-15, 1.819e-12, -8.859e-13, -9.269e-13, -6.128e-15, -8.987e-13, 8.445e-13, 3.042e-13, -2.5e-13, -9.013e-13, 4.09e-13, 7.463e-13, -2.541e-13, -1.9e-14, -3.676e-13, -1.235e-13, 5.102e-13),
        "switch_n": (1.412e-11, 4.008e-11, 0.002056, 1.978e-12, 1.28e-15, 1.28e-15, 3.555e-15, -1.558e-15, -1.459e-15, -5.39e-16, -1.76e-15, 1.813e-15, 4.178e-17, -9.505e-17, -1.76e-15, 8.339e-16, 1.021e-15, -9.505e-17, -3.503e-17, -1.09e-15, 3.957e-16, 7.291e-16),
        "switch_p": (2.904e-12, 5.367e-12, 0.0004058, 3.34e-13, 1.502e-15, 1.502e-15, 1.1e-14, -5.533e-15, -5.085e-15, -3.792e-16, -5.486e-15, 5.928e-15, 4.655e-16, -9.077e-16, -5.486e-15, 2.964e-15, 3.43e-15, -9.077e-16, -2.497e-17, -3.36e-15, 1.19e-15, 2.195e-15),
        "demodulator": (1.866e-06, 1.781e-06, 0.0007791, 1.079e-07, 1.73e-15, 1.731e-15, 1.136e-14, -5.686e-15, -5.344e-15, -3.288e-16, -5.67e-15, 6.291e-15, 4.599e-16, -1.081e-15, -5.67e-15, 3.142e-15, 3.609e-15, -1.081e-15, -1.837e-17, -3.747e-15, 1.275e-15, 2.49e-15),
        "mirror_chopper": (1.866e-06, 1.836e-06, 0.002084, 2.322e-07, 9.138e-16, 9.141e-16, 2.007e-15, -9.89e-16, -6.812e-16, -3.372e-16, -1.002e-15, 1.326e-15, -1.988e-16, -1.258e-16, -1.002e-15, 6.594e-16, 4.681e-16, -1.258e-16, -3.978e-18, -9.966e-16, 4.119e-16, 5.887e-16),
        "a2_x1": (9.15e-07, 1.735e-05, 1.956e-07, 2.729e-06, 1.084e-15, 1.584e-15, 1.594e-14, -9.211e-19, -1.372e-14, -2.217e-15, -5.062e-15, 1.074e-18, 5.995e-15, -9.337e-16, -7.59e-15, 2.637e-19, 8.989e-15, -1.399e-15, -3.286e-15, -4.163e-19, -1.264e-15, 4.55e-15),
        "a2_ref": (1.145e-06, 2.122e-05, 2.37e-07, 3.321e-06, 1.089e-15, 1.584e-15, 1.622e-14, -1.038e-18, -1.407e-14, -2.149e-15, -5.185e-15, 1.207e-18, 6.138e-15, -9.54e-16, -7.774e-15, 2.985e-19, 9.203e-15, -1.43e-15, -3.261e-15, -4.679e-19, -1.271e-15, 4.533e-15),
        "a2_tail": (2.06e-06, 2.157e-05, 1.539e-07, 5.128e-06, 1.321e-15, 1.634e-15, 5.963e-14, -9.645e-16, -5.288e-14, -5.791e-15, -2.052e-14, 1.098e-15, 2.534e-14, -5.92e-15, -2.969e-14, 3.214e-16, 3.793e-14, -8.562e-15, -9.421e-15, -4.55e-16, -1.04e-14, 2.027e-14),
        "a2_diode": (1.014e-06, 8.21e-06, 1.398e-06, 1.843e-06, 5.177e-16, 5.892e-16, 2.15e-15, -1.097e-17, -1.65e-15, -4.892e-16, -6.225e-16, 1.408e-17, 8.034e-16, -1.95e-16, -9.175e-16, 4.078e-18, 1.2e-15, -2.87e-16, -6.1e-16, -7.189e-18, -3.54e-16, 9.712e-16),
        "a2_load": (1.044e-06, 8.526e-06, 1.202e-06, 1.915e-06, 5.124e-16, 5.892e-16, 2.148e-15, -8.269e-18, -1.65e-15, -4.899e-16, -6.199e-16, 1.064e-17, 8.034e-16, -1.941e-16, -9.167e-16, 3.045e-18, 1.2e-15, -2.867e-16, -6.113e-16, -5.419e-18, -3.539e-16, 9.707e-16),
        "a3_driver": (5.596e-05, 0.0005517, 2.233e-05, 0.0001227, 1.314e-14, 2.439e-14, 1.065e-13, -5.341e-18, -6.9e-14, -3.753e-14, -2.634e-14, 6.98e-18, 3.449e-14, -8.16e-15, -3.948e-14, 1.81e-18, 5.171e-14, -1.223e-14, -4.071e-14, -3.448e-18, -1.72e-14, 5.792e-14),
        "a3_sink": (4.197e-05, 0.0004312, 1.361e-06, 0.0001032, 1.413e-14, 2.253e-14, 1.074e-12, -3.71e-16, -9.661e-13, -1.072e-13, -3.6e-13, 4.291e-16, 4.633e-13, -1.038e-13, -5.391e-13, 1.123e-16, 6.943e-13, -1.553e-13, -1.746e-13, -1.704e-16, -1.915e-13, 3.663e-13),
        "feedforward": (1.07e-05, 5.354e-05, 1.586e-07, 1.297e-05, 2.557e-15, 3.943e-15, 3.057e-13, -2.338e-16, -2.873e-13, -1.819e-14, -1.048e-13, 2.683e-16, 1.344e-13, -2.986e-14, -1.568e-13, 7.068e-17, 2.014e-13, -4.466e-14, -4.408e-14, -1.051e-16, -4.852e-14, 9.271e-14),
        "a3_switch": (5.596e-05, 2.972e-05, 0.01975, 1.445e-05, 2.676e-14, 3.094e-14, 1.572e-13, -7.84e-14, -7.03e-14, -8.506e-15, -7.85e-14, 9.21e-14, 1.088e-14, -2.448e-14, -7.851e-14, 4.601e-14, 5.7e-14, -2.45e-14, -2.029e-16, -5.97e-14, 2.421e-15, 5.749e-14),
    },
}

DRIVE = 1e3


class SizingError(ValueError):
    pass


def check_operating_points(table, corners=CORNERS):
    if not isinstance(table, dict):
        raise SizingError("operating-point table must be a dict of corners")
    for corner in corners:
        if corner not in table:
            raise SizingError(f"operating-point table has no corner {corner!r}")
        devices = table[corner]
        for name in DEVICES:
            if name not in devices:
                raise SizingError(f"corner {corner}: device {name!r} is missing")
            values = devices[name]
            if not isinstance(values, (tuple, list)) or len(values) != FIELDS:
                raise SizingError(f"corner {corner}: device {name!r} needs {FIELDS} numbers")
            for value in values:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SizingError(f"corner {corner}: device {name!r} holds {value!r}, not a finite number")
            if values[1] <= 0.0:
                raise SizingError(f"corner {corner}: device {name!r} has no transconductance")


# SMALL-SIGNAL NETWORK

class SmallSignal:
    def __init__(self):
        self.nodes = {}
        self.entries = []

    def index(self, node):
        if node == "0":
            return None
        return self.nodes.setdefault(node, len(self.nodes))

    def add(self, kind, row, column, value):
        self.entries.append((kind, self.index(row), self.index(column), value))

    def conductance(self, a, b, g, kind="G"):
        self.add(kind, a, a, g)
        self.add(kind, b, b, g)
        self.add(kind, a, b, -g)
        self.add(kind, b, a, -g)

    def capacitor(self, a, b, c):
        self.conductance(a, b, c, kind="C")

    def transconductance(self, out_from, out_to, control_p, control_n, g):
        for row, sign in ((out_from, 1.0), (out_to, -1.0)):
            self.add("G", row, control_p, sign * g)
            self.add("G", row, control_n, -sign * g)

    def mos(self, d, g, s, b, p, scale=1.0):
        p = [value * scale for value in p]
        self.transconductance(d, s, g, s, p[1])
        self.transconductance(d, s, b, s, p[3])
        self.conductance(d, s, p[2])
        self.capacitor(d, b, p[4])
        self.capacitor(s, b, p[5])

        # Full charge matrix, because the long input devices feed a large share of their gate charge to the drain.
        terminals = (g, d, s, b)
        for i, row in enumerate(terminals):
            for j, column in enumerate(terminals):
                self.add("C", row, column, p[6 + 4 * i + j])

    def matrices(self):
        size = len(self.nodes)
        g = np.zeros((size, size))
        c = np.zeros((size, size))
        for kind, row, column, value in self.entries:
            if row is not None and column is not None:
                (g if kind == "G" else c)[row, column] += value
        return g, c


def follower(op, network):
    """Unity-gain follower with the loop broken at FB, choppers straight."""
    ckt = SmallSignal()
    ckt.conductance("fb", "0", DRIVE)
    for node, value in WIRE_LOADS.items():
        ckt.capacitor(node, "0", value)

    # input switch and both pairs
    ckt.mos("gin", "0", "fb", "0", op["switch_n"])
    ckt.mos("gin", "0", "fb", "0", op["switch_p"])
    ckt.mos("fold2", "gin", "tailb", "0", op["input"])
    ckt.mos("fold1", "0", "tailb", "0", op["input_ref"])
    ckt.mos("tailb", "0", "0", "0", op["tail"])
    ckt.mos("fold1", "0", "taila", "0", op["input_other"])
    ckt.mos("fold2", "0", "taila", "0", op["input_other"])
    ckt.mos("taila", "0", "0", "0", op["tail"])

    # sources, demodulator, cascodes, mirror chopper, mirror
    for side in ("1", "2"):
        ckt.mos("pstack" + side + "a", "0", "0", "0", op["source_a"])
        ckt.mos("pstack" + side + "b", "0", "pstack" + side + "a", "0", op["source_b"])
        ckt.mos("fold" + side, "0", "pstack" + side + "b", "0", op["source_c"])
        ckt.mos("casc" + side, "0", "fold" + side, "0", op["demodulator"])
        ckt.mos("ncasc" + side, "0", "mdrain" + side, "0", op["mirror_chopper"])
    ckt.mos("x1", "0", "casc1", "0", op["pcascode_x1"])
    ckt.mos("mirror", "0", "casc2", "0", op["pcascode_mirror"])
    ckt.mos("x1", "0", "ncasc1", "0", op["ncascode_x1"])
    ckt.mos("mirror", "0", "ncasc2", "0", op["ncascode_mirror"])
    for side, prefix in (("1", "mirror_x1_"), ("2", "mirror_diode_")):
        chain = ["mdrain" + side, "nstack" + side + "a", "nstack" + side + "b", "nstack" + side + "c", "0"]
        for k, unit in enumerate("abcd"):
            ckt.mos(chain[k], "mirror", chain[k + 1], "0", op[prefix + unit])

    # A2 with R2 from X2 to its diode node
    ckt.mos("load2", "x1", "tail2", "0", op["a2_x1"])
    ckt.mos("x2", "0", "tail2", "0", op["a2_ref"])
    ckt.mos("tail2", "0", "0", "0", op["a2_tail"])
    ckt.mos("load2", "load2", "0", "0", op["a2_diode"])
    ckt.mos("x2", "load2", "0", "0", op["a2_load"])
    ckt.conductance("x2", "load2", 1.0 / network["r2"])

    # A3, feed-forward, Type II network, load
    ckt.mos("out", "x2", "driver", "0", op["a3_driver"])
    ckt.mos("driver", "0", "0", "0", op["a3_switch"])
    ckt.mos("out", "0", "0", "0", op["a3_sink"])
    ckt.mos("out", "x1", "0", "0", op["feedforward"], scale=network["gmf_scale"])
    ckt.conductance("x1", "network", 1.0 / network["rm1"])
    ckt.capacitor("network", "out", network["cm1"])
    ckt.capacitor("x1", "out", network["cm2"])
    ckt.capacitor("out", "0", LOAD_CAPACITANCE)
    ckt.conductance("out", "0", 1.0 / LOAD_RESISTANCE)
    return ckt


# ANALYSIS

def _drive(ckt):
    g, c = ckt.matrices()
    b = np.zeros(g.shape[0])
    b[ckt.nodes["fb"]] = DRIVE
    return g, c, b, ckt.nodes["out"]


def loop_gain(ckt, freqs):
    g, c, b, out = _drive(ckt)
    return np.array([-np.linalg.solve(g + 2j * np.pi * f * c, b)[out] for f in np.atleast_1d(freqs)])


def _roots(g, c):
    mu = np.linalg.eigvals(np.linalg.solve(g, c))
    mu = mu[np.abs(mu) > 1e-18]
    return -1.0 / mu / (2 * np.pi)


def poles_and_zeros(ckt):
    """Poles and zeros of the loop gain in Hz (negative real part is left half-plane)."""
    g, c, b, out = _drive(ckt)
    size = g.shape[0]
    bordered = np.zeros((size + 1, size + 1))
    bordered[:size, :size] = g
    bordered[:size, size] = -b
    bordered[size, out] = 1.0
    bordered_c = np.zeros((size + 1, size + 1))
    bordered_c[:size, :size] = c
    return _roots(g, c), _roots(bordered, bordered_c)


def crossover(freqs, gain):
    """Unity-gain frequency and phase margin of a loop gain sampled on rising frequencies."""
    freqs = np.asarray(freqs, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != gain.shape or len(freqs) < 2:
        raise SizingError("frequencies and loop gain must be 1-D arrays of equal length")
    if not np.all(np.isfinite(freqs)) or not np.all(np.isfinite(gain)) or np.any(np.diff(freqs) <= 0):
        raise SizingError("frequencies must rise and every sample must be finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise SizingError("loop gain is below unity at the first frequency")
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0:
        raise SizingError("loop gain never falls to unity in the frequency range")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    ugf = math.exp(math.log(freqs[k - 1]) + share * (math.log(freqs[k]) - math.log(freqs[k - 1])))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return ugf, 180.0 + phase_at


def low_frequency_gbw(ckt):
    """Gain-bandwidth of the loop seen by the gain-100 wake-up, far below the mirror doublet."""
    return abs(loop_gain(ckt, GBW_PROBE)[0]) * GBW_PROBE


def pair(poles, zeros, gbw):
    """Damping and magnitude of the non-dominant pair, after dropping pole-zero doublets."""
    band = [p for p in poles if 1.5 * gbw < abs(p) < 50 * gbw]
    alone = [p for p in band if not any(abs(p - z) < 0.05 * abs(p) for z in zeros)]
    complex_poles = sorted((p for p in alone if p.imag > 1e-3 * abs(p)), key=abs)
    if complex_poles:
        p = complex_poles[0]
        return -p.real / abs(p), abs(p)
    real_poles = sorted((abs(p) for p in alone if abs(p.imag) <= 1e-3 * abs(p)))
    if len(real_poles) < 2:
        raise SizingError("no non-dominant pair found between 1.5 and 50 GBW")
    first, second = real_poles[:2]
    return (first + second) / (2 * math.sqrt(first * second)), math.sqrt(first * second)


# SOLVER

def _residuals(op, x):
    rm1, cm1, cm2, r2 = np.exp(x)
    network = dict(rm1=rm1, cm1=cm1, cm2=cm2, r2=r2, gmf_scale=GMF_WIDTH / GMF_REFERENCE_WIDTH)
    ckt = follower(op, network)
    gbw = low_frequency_gbw(ckt)
    poles, zeros = poles_and_zeros(ckt)
    damping, _ = pair(poles, zeros, gbw)
    ugf, _ = crossover(SOLVER_FREQUENCIES, loop_gain(ckt, SOLVER_FREQUENCIES))
    lead_zero = 1.0 / (2 * math.pi * rm1 * cm1)
    return np.array([
        math.log(gbw / GBW_TARGET),
        damping - DAMPING_TARGET,
        math.log(ugf / gbw),
        math.log(lead_zero / (LEAD_ZERO_RATIO * gbw)),
    ])


def solve(op, iterations=40):
    """Rm1, Cm1, Cm2 and R2 by damped Newton steps on their logarithms.

    The targets are the gain-bandwidth seen by the gain-100 loop, the damping of the non-dominant pair,
    a follower crossover at that same gain-bandwidth and the Type II zero below it.
    """
    gm = op["input"][1]
    total = gm / (2 * math.pi * GBW_TARGET)
    x = np.log([1.0 / (2 * math.pi * LEAD_ZERO_RATIO * GBW_TARGET * 0.8 * total), 0.8 * total, 0.2 * total, 250e3])
    error = _residuals(op, x)
    for _ in range(iterations):
        if np.max(np.abs(error)) < 1e-4:
            break
        jacobian = np.zeros((4, 4))
        for k in range(4):
            step = np.zeros(4)
            step[k] = 1e-4
            jacobian[:, k] = (_residuals(op, x + step) - error) / 1e-4
        delta = np.linalg.lstsq(jacobian, -error, rcond=None)[0]
        delta = np.clip(delta, -0.5, 0.5)
        for _ in range(8):
            try:
                trial = _residuals(op, x + delta)
            except SizingError:
                trial = None
            if trial is not None and np.linalg.norm(trial) < np.linalg.norm(error):
                x, error = x + delta, trial
                break
            delta = delta / 2
        else:
            break
    if np.max(np.abs(error)) > 0.02:
        raise SizingError(f"sizing did not converge, residuals {np.round(error, 4).tolist()}")
    rm1, cm1, cm2, r2 = np.exp(x)
    return dict(rm1=rm1, cm1=cm1, cm2=cm2, r2=r2)


# LAYOUT VALUES

def realize(values, corner="tt"):
    """Drawn sizes in um: square MIM sides and res_high_po_0p35 lengths, to 0.1 um."""
    side = lambda c: round(math.sqrt(c / MIM_PER_UM2[corner]), 1)
    length = lambda r: round(r / RESISTANCE_PER_UM[corner], 1)
    return dict(cm1_side=side(values["cm1"]), cm2_side=side(values["cm2"]), rm1_length=length(values["rm1"]),
                r2_length=length(values["r2"]), gmf_width=GMF_WIDTH)


def network_at(geometry, corner):
    return dict(cm1=geometry["cm1_side"] ** 2 * MIM_PER_UM2[corner],
                cm2=geometry["cm2_side"] ** 2 * MIM_PER_UM2[corner],
                rm1=geometry["rm1_length"] * RESISTANCE_PER_UM[corner],
                r2=geometry["r2_length"] * RESISTANCE_PER_UM[corner],
                gmf_scale=geometry["gmf_width"] / GMF_REFERENCE_WIDTH)


def predict(op, network):
    ckt = follower(op, network)
    freqs = np.logspace(2, 9, 1401)
    ugf, pm = crossover(freqs, loop_gain(ckt, freqs))
    gbw = low_frequency_gbw(ckt)
    poles, zeros = poles_and_zeros(ckt)
    damping, magnitude = pair(poles, zeros, gbw)
    return dict(ugf=ugf, pm=pm, gbw=gbw, damping=damping, pair=magnitude, poles=poles, zeros=zeros)


def singularity_check(poles, zeros, gbw, pair_magnitude, lead_zero):
    """Poles and zeros under 15 GBW that are neither the pair, the Type II zero nor a doublet above 30 kHz."""
    findings = []
    dominant = min(abs(p) for p in poles)
    for kind, own, other in (("pole", poles, zeros), ("zero", zeros, poles)):
        for s in own:
            size = abs(s)
            if size >= FAR_RATIO * gbw or size == dominant or abs(size - pair_magnitude) < 0.01 * size:
                continue
            if kind == "zero" and abs(size - lead_zero) < 0.05 * lead_zero:
                continue
            partner = min(other, key=lambda o: abs(o - s))
            if abs(partner) < 3.0 * size and size < 3.0 * abs(partner) and size > DOUBLET_FLOOR:
                continue
            side = "right" if s.real > 0 else "left"
            findings.append(f"{kind} at {size / 1e3:.0f} kHz ({side} half-plane), {size / gbw:.1f} GBW")
    return findings


def main():
    check_operating_points(OPERATING_POINTS)
    values = solve(OPERATING_POINTS["tt"])
    geometry = realize(values)
    print("Type II network and X2 conductance, solved at tt")
    print(f"  Rm1 {values['rm1'] / 1e3:8.1f} kOhm   res_high_po_0p35 L = {geometry['rm1_length']} um")
    print(f"  Cm1 {values['cm1'] * 1e12:8.3f} pF     cap_mim_m3_1 W = L = {geometry['cm1_side']} um")
    print(f"  Cm2 {values['cm2'] * 1e12:8.3f} pF     cap_mim_m3_1 W = L = {geometry['cm2_side']} um")
    print(f"  R2  {values['r2'] / 1e3:8.1f} kOhm   res_high_po_0p35 L = {geometry['r2_length']} um")
    op = OPERATING_POINTS["tt"]
    g_x2 = 1.0 / values["r2"] + op["a2_load"][2] + op["a2_ref"][2]
    gmf = op["feedforward"][1] * GMF_WIDTH / GMF_REFERENCE_WIDTH
    print(f"  conductance at X2 {g_x2 * 1e6:.2f} uS, gmf {gmf * 1e6:.1f} uS (feed-forward W = {GMF_WIDTH} um)")
    print()
    print("Predicted follower loop, choppers straight")
    print("corner    GBW kHz  UGF kHz  PM deg  pair zeta  pair/GBW")
    for corner in CORNERS:
        result = predict(OPERATING_POINTS[corner], network_at(geometry, corner))
        print(f"{corner:8s} {result['gbw'] / 1e3:8.0f} {result['ugf'] / 1e3:8.0f} {result['pm']:7.1f}"
              f" {result['damping']:10.3f} {result['pair'] / result['gbw']:9.2f}")
        if result["pair"] < PAIR_RATIO_MIN * result["gbw"]:
            print(f"    pair under {PAIR_RATIO_MIN:.0f} GBW")
        network = network_at(geometry, corner)
        lead_zero = 1.0 / (2 * math.pi * network["rm1"] * network["cm1"])
        for finding in singularity_check(result["poles"], result["zeros"], result["gbw"], result["pair"], lead_zero):
            print(f"    {finding}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
