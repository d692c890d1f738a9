"""Bench timing shared by the lane and the model, written once (t = 0: the ck0 mid crossing that starts slot 0)."""

UI = 125e-12            # 8.0 Gb/s
DATA_LAUNCH = 150e-12   # d[3:0] change this long after ck0 rises, inside ser4's 30 to 300 ps window

# The bench DQS source's first rising mid crossing. It is the DQ latency (ck0 to TX pad) that the
# lane measured at tt, so DQS leaves edge-aligned with DQ at tt only; at ss and ff the model must
# predict the offset and the logic must train it out.
DQS_LAUNCH = 112e-12
