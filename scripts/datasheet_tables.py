#!/usr/bin/env python3
"""Datasheet tables by corner from the figures that a sign-off run's model and lane benches printed."""
import argparse
import os
import re
import sys

CORNERS = ("tt", "ss", "ff")
SECTIONS = {
    "model": [
        ("ZQ trip codes, pull-up straight / swapped", ("pu_trip_straight", "pu_trip_swapped"), "{:.0f} / {:.0f}"),
        ("ZQ trip codes, pull-down straight / swapped", ("pd_trip_straight", "pd_trip_swapped"), "{:.0f} / {:.0f}"),
        ("ZQ trip codes of the model's computed comparator at 240 ohm, pull-up straight / swapped", ("model_pu_trip_straight", "model_pu_trip_swapped"), "{:.0f} / {:.0f}"),
        ("ZQ trip codes of the model's computed comparator at 240 ohm, pull-down straight / swapped", ("model_pd_trip_straight", "model_pd_trip_swapped"), "{:.0f} / {:.0f}"),
        ("ZQ codes the logic loaded, pull-up / pull-down", ("trained_zpu", "trained_zpd"), "{:.0f} / {:.0f}"),
        ("driver pull-up / pull-down impedance at VDDQ/2 (ohm)", ("ron_pu_ohm", "ron_pd_ohm"), "{:.2f} / {:.2f}"),
        ("termination at VDDQ/2 (ohm)", ("rtt_ohm",), "{:.2f}"),
        ("PVT detector codes P / N (0 slow, 1 typical, 3 fast)", ("pcode", "ncode"), "{:.0f} / {:.0f}"),
        ("detector margin to a code boundary, P / N (% of delay)", ("p_margin_pct", "n_margin_pct"), "{:.1f} / {:.1f}"),
        ("slew code the logic loaded, vgn / vgp (segment 3..1)", ("trained_vgn", "trained_vgp"), "{:03b} / {:03b}"),
        ("TX-pad slew rise / fall, logic's code (V/ns)", ("slew_rise_vns", "slew_fall_vns"), "{:.2f} / {:.2f}"),
        ("TX-pad slew rise / fall, typical code (V/ns)", ("slew_rise_uncomp_vns", "slew_fall_uncomp_vns"), "{:.2f} / {:.2f}"),
        ("slicer clk-to-q at 10 mV (ps)", ("slicer_tcq_10mv_ps",), "{:.1f}"),
        ("slicer aperture width / centre (ps)", ("aperture_ps", "aperture_centre_ps"), "{:.2f} / {:.2f}"),
        ("VREF at code 0 / 63 (mV)", ("vref_c0_mv", "vref_c63_mv"), "{:.1f} / {:.1f}"),
        ("VREF kick by 8 slicers deciding alike, data-dependent / peak from rest in the idle state (mV)", ("kick_mv", "kick_peak_mv"), "{:.2f} / {:.2f}"),
        ("DQS channel copy, source to RX pad (ps)", ("t_channel_ps",), "{:.1f}"),
        ("DQS pad to clk_r at strobe code 0 / 128 (ps)", ("t_pad_to_clk_c0_ps", "t_pad_to_clk_c128_ps"), "{:.1f} / {:.1f}"),
        ("strobe table: out_f - out_r error, worst code (ps)", ("t_rf_err_ps",), "{:.1f}"),
        ("VREF / strobe codes the logic trained", ("trained_vref", "trained_dqsdly"), "{:.0f} / {:.0f}"),
        ("model eye at the RX pad: height (mV) / width (UI)", ("model_eye_height_mv", "model_eye_width_ui"), "{:.1f} / {:.3f}"),
        ("model strobe to eye centre (ps)", ("model_strobe_to_centre_ps",), "{:.1f}"),
        ("model energy at 8.0 Gb/s, estimate (pJ/bit)", ("model_energy_pj_bit",), "{:.3f}"),
        ("CPU of the model steps (s)", ("cpu_s",), "{:.0f}"),
    ],
    "lane": [
        ("errors / bits compared over the burst (1010, then PRBS7)", ("prbs_errors", "prbs_bits"), "{:.0f} / {:.0f}"),
        ("burst bits no strobe edge sampled / strobe path n (UI) / preamble edges the gate swallowed", ("burst_unsampled", "strobe_bit_shift", "strobe_edges_swallowed"), "{:.0f} / {:.0f} / {:.0f}"),
        ("RX-pad eye height (mV) / width at the trained VREF (UI)", ("eye_height_mv", "eye_width_ui"), "{:.1f} / {:.3f}"),
        ("trained VREF at the slicers (mV)", ("eye_vref_mv",), "{:.1f}"),
        ("strobe to eye centre, lane / model (ps)", ("strobe_to_centre_ps", "model_strobe_to_centre_ps"), "{:.1f} / {:.1f}"),
        ("sample margin, time (ps) / voltage with the stated offset (mV)", ("sample_margin_ps", "sample_margin_mv"), "{:.1f} / {:.1f}"),
        ("model eye error: worst / height / width / centre (%)", ("model_eye_err_pct", "model_eye_height_err_pct", "model_eye_width_err_pct", "model_eye_centre_err_pct"), "{:.1f} / {:.1f} / {:.1f} / {:.1f}"),
        ("energy at 8.0 Gb/s, termination included (pJ/bit)", ("energy_pj_bit",), "{:.3f}"),
        ("energy split: TX / termination / slicers / DQS and VREF share (pJ/bit)", ("e_tx_pj_bit", "e_odt_pj_bit", "e_rx_pj_bit", "e_share_pj_bit"), "{:.3f} / {:.3f} / {:.3f} / {:.3f}"),
        ("1010 duty cycle at the RX pad (%)", ("duty_pct",), "{:.1f}"),
        ("ck0 to TX pad (ps)", ("tx_latency_ps",), "{:.1f}"),
        ("CPU of the transistor lane (s)", ("cpu_s",), "{:.0f}"),
    ],
}


def figures(path):
    """The last value printed under each name in a command log; a garbled line is an error."""
    out = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^(\w+) = (\S+)\s*$", line)
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    sys.exit(f"datasheet_tables: {path}: not a number: {line.strip()}")
    return out


def table(run, bench):
    logs = {c: os.path.join(run, "spec", bench, c, "command.log") for c in CORNERS}
    found = {c: figures(p) if os.path.isfile(p) else None for c, p in logs.items()}
    lines = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, names, fmt in SECTIONS[bench]:
        cells = []
        for c in CORNERS:
            f = found[c]
            if f is None:
                cells.append("not run")
            elif all(n in f for n in names):
                cells.append(fmt.format(*[int(f[n]) if "b}" in fmt else f[n] for n in names]))
            else:
                cells.append("not printed")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("run", help="a sign-off run folder, such as build/signoff/coolant_dq")
    args = p.parse_args()
    if not os.path.isdir(os.path.join(args.run, "spec")):
        sys.exit(f"datasheet_tables: {args.run} holds no spec/ folder of a sign-off run")
    for bench in SECTIONS:
        print(f"### Bench `{bench}`\n")
        print(table(args.run, bench))
        print()


if __name__ == "__main__":
    main()
