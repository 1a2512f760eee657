# deck: wrdata tone.dat v(src) v(out), with v(src) the source EMF; call: python3 -m umbgate.post_tone FREQ START STOP (2.44g 40n 60n)
import sys

from umbgate import rfmeasure


def main():
    if len(sys.argv) != 4:
        raise rfmeasure.MeasureError("usage: python3 -m umbgate.post_tone FREQ START STOP")
    frequency, start, stop = (rfmeasure.parse_value(text) for text in sys.argv[1:])
    time, (source, output) = rfmeasure.read_wrdata(
        rfmeasure.signoff_file("tone.dat"), ["real", "real"])

    vemf = rfmeasure.tone(time, source, frequency, start, stop)
    vout = rfmeasure.tone(time, output, frequency, start, stop)
    if vemf == 0:
        raise rfmeasure.MeasureError("no source tone in tone.dat")
    rfmeasure.print_figures({"gain_db": rfmeasure.gain_db(vout, vemf)})


if __name__ == "__main__":
    rfmeasure.run(main, "post_tone")
