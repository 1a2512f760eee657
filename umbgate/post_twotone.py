# deck: wrdata twotone.dat v(out) across the 50 ohm load; call: python3 -m umbgate.post_twotone F1 F2 PIN_DBM START STOP (2.44g 2.45g -30 100n 200n)
import sys

from umbgate import rfmeasure


def main():
    if len(sys.argv) != 6:
        raise rfmeasure.MeasureError("usage: python3 -m umbgate.post_twotone F1 F2 PIN_DBM START STOP")
    f1, f2, pin_dbm, start, stop = (rfmeasure.parse_value(text) for text in sys.argv[1:])
    time, (output,) = rfmeasure.read_wrdata(rfmeasure.signoff_file("twotone.dat"), ["real"])

    fund_low, fund_high, im3_low, im3_high = rfmeasure.twotone_dbm(time, output, f1, f2, start, stop)
    iip3, fund, im3 = rfmeasure.iip3_dbm(pin_dbm, fund_low, fund_high, im3_low, im3_high)
    rfmeasure.print_figures({
        "iip3_dbm": iip3,
        "pout_fund_dbm": fund,
        "pout_im3_dbm": im3,
    })


if __name__ == "__main__":
    rfmeasure.run(main, "post_twotone")
