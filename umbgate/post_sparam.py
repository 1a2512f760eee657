# deck: sp over 0.1 to 30 GHz with 2.40, 2.44 and 2.48 GHz on the grid, then wrdata sparam.dat s_1_1 s_2_1 s_1_2 s_2_2
import numpy as np

from umbgate import rfmeasure

F_RF = 2.44e9
BAND = (2.40e9, 2.48e9)
STABILITY_BAND = (0.1e9, 30e9)


def main():
    freq, (s11, s21, s12, s22) = rfmeasure.read_wrdata(
        rfmeasure.signoff_file("sparam.dat"), ["complex"] * 4)
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22

    rfmeasure.print_figures({
        "s21_db": rfmeasure.s_db(freq, s21, F_RF),
        "s21_min_db": rfmeasure.s_min_db(freq, s21, *BAND),
        "s11_max_db": rfmeasure.s_max_db(freq, s11, *BAND),
        "k_min": rfmeasure.k_min(freq, s, *STABILITY_BAND),
        "delta_max": rfmeasure.delta_max(freq, s, *STABILITY_BAND),
        "k_min_freq_ghz": rfmeasure.k_min_frequency(freq, s, *STABILITY_BAND) / 1e9,
        "s22_db": rfmeasure.s_db(freq, s22, F_RF),
    })


if __name__ == "__main__":
    rfmeasure.run(main, "post_sparam")
