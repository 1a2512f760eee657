# deck: .noise v(out) VEMF over 2.44 GHz, source and load resistors noisy=0, then wrdata noise.dat onoise_spectrum inoise_spectrum
import os

from umbgate import rfmeasure

F_RF = 2.44e9


def main():
    rs = rfmeasure.parse_value(os.environ.get("NOISE_RS", "50"))
    if rs <= 0:
        raise rfmeasure.MeasureError(f"NOISE_RS must be positive, not {rs:g}")
    freq, (onoise, inoise) = rfmeasure.read_wrdata(
        rfmeasure.signoff_file("noise.dat"), ["real", "real"])
    if (onoise <= 0).any() or (inoise <= 0).any():
        raise rfmeasure.MeasureError("noise.dat holds a noise density that is not positive")

    # ngspice refers the output noise to the .noise input source, so
    # inoise_spectrum is the added density at the source EMF. The source's
    # own 290 K noise is added here, because an instance temperature on a
    # resistor is read as an offset under the kit's models.
    rfmeasure.print_figures({
        "nf_db": float(rfmeasure.noise_figure_added_db(rfmeasure.value_at(freq, inoise, F_RF), rs)),
    })


if __name__ == "__main__":
    rfmeasure.run(main, "post_noise")
