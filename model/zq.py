import math

from model.params import ZQ_BITS, ZQ_CODES

SHORT = 0.0


class ZqPin:
    """The zqcal block at a corner: its replica legs, the ZQ resistor and the comparator.

    The pull-up search puts the replica's pull-up on the ZQ pin against the resistor to ground; the
    pull-down search puts the inner replica's pull-up, at the live pull-up code, against its own
    pull-down on node mid. The comparator trips at vref + offset when straight and vref - offset
    when swapped. Each leg current is tabled at both thresholds, so a decision needs no operating
    point: the node sits below a threshold exactly when, at the threshold, the current into the
    node is less than the current out of it.
    """

    def __init__(self, zq, resistor=240.0):
        self.thresholds = [float(v) for v in zq["cmp_v"]]
        self.i_pu = [[float(i) for i in row] for row in zq["leg_pu_i"]]
        self.i_pd = [[float(i) for i in row] for row in zq["leg_pd_i"]]
        self.resistor = resistor

    @property
    def resistor(self):
        return self._resistor

    @resistor.setter
    def resistor(self, ohm):
        if isinstance(ohm, bool) or not isinstance(ohm, (int, float)) or math.isnan(ohm) \
                or ohm < 0:
            raise ValueError(f"zq resistor: expected ohms from 0 (shorted pin) to inf (open pin), "
                             f"got {ohm!r}")
        self._resistor = float(ohm)

    def cmp(self, sel, swap, code_pu, code_pd):
        """1 asks for a higher code: the pull-up too weak, or the pull-down too weak."""
        v = self.thresholds[swap]
        if sel == 0:
            if self._resistor == SHORT:
                return 1
            return int(self.i_pu[swap][code_pu] < v / self._resistor)
        return int(self.i_pu[swap][code_pu] > self.i_pd[swap][code_pd])

    def trip(self, sel, swap, code_pu):
        """The logic's search: codes below the trip read 1, from 0 to ZQ_CODES.

        The end code is probed first, and a trip of ZQ_CODES means that it read 1 itself. Otherwise
        the successive approximation over the code's bits follows, and a trip of 0 means that code 0
        read 0.
        """
        def reads(probe):
            return self.cmp(sel, swap, code_pu if sel else probe, probe)

        if reads(ZQ_CODES - 1):
            return ZQ_CODES
        low = 0
        for bit in range(ZQ_BITS - 1, -1, -1):
            low += reads(low + (1 << bit) - 1) << bit
        return low

    def calibrate(self):
        """Trip codes and the codes they give, as the logic's ZQ sequence reaches them."""
        pu = [self.trip(0, swap, 0) for swap in (0, 1)]
        if not all(0 < trip < ZQ_CODES for trip in pu):
            # A pull-up trip on a rail ends the sequence with the logic's typical codes, and no
            # pull-down search.
            return {"pu_trip": pu, "pd_trip": None, "zpu": None, "zpd": None}
        zpu = (pu[0] + pu[1] + 1) // 2
        pd = [self.trip(1, swap, zpu) for swap in (0, 1)]
        zpd = (pd[0] + pd[1] + 1) // 2
        return {"pu_trip": pu, "pd_trip": pd, "zpu": zpu, "zpd": zpd}
