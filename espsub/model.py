"""Error and noise model of espsub."""

import dataclasses

import numpy as np

BITS = 6
SLICES = 7
SEGMENTS = 8
LEVELS = 2 ** BITS
BOLTZMANN = 1.380649e-23

# Preset bit of each unit of an array: four of 4C, two of 2C, C and the terminating C
UNIT_BITS = (4, 4, 4, 4, 2, 2, 1, 0)

# Array share of the top-plate capacitance against stage 1's input, near 0.6 with the stage-1 pair's
# gate and Miller part, for parameters that give none
ARRAY_SHARE = 0.6


def coarse_segment(decisions):
    """Segment that the control selects for coarse decisions of slices 1 to 7 (shape (..., 7)).

    As in the control, each slice's decision is replaced by the majority of itself and its two
    neighbours, with an always-set slice below slice 1 and a never-set one above slice 7, and the
    select bit c is set where the mended decision of slice c is set and that of slice c+1 is not. A
    single bubble is mended. A wider one sets more than one select bit, and the segment is then the
    bitwise OR of their numbers, as the code reports it, while the mux joins those taps.
    """
    decisions = np.asarray(decisions, dtype=int)
    if decisions.shape[-1] != SLICES or np.any((decisions != 0) & (decisions != 1)):
        raise ValueError("coarse decisions need seven values of 0 or 1")
    ends = np.ones(decisions.shape[:-1] + (1,), dtype=int)
    thermometer = np.concatenate((ends, decisions, 0 * ends), axis=-1)
    votes = thermometer[..., :-2] + thermometer[..., 1:-1] + thermometer[..., 2:]
    mended = np.concatenate((ends, (votes >= 2).astype(int), 0 * ends), axis=-1)
    selected = (mended[..., :-1] == 1) & (mended[..., 1:] == 0)
    segment = np.zeros(decisions.shape[:-1], dtype=int)
    for number in range(SEGMENTS):
        segment = segment | np.where(selected[..., number], number, 0)
    return segment


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Mismatch and noise figures of one corner, all referred to the array input.

    sigma_segment and sigma_unit are relative. vr_residue is the differential error of the vr buses
    at the fine strobe after a full select step (tap 0 to tap 7), and it scales with the step.
    held_charge is the fine-threshold shift after a full-scale coarse overdrive with the input below
    the slice's pair, and it changes sign with the coarse decision. segments and units are the nominal
    relative values of the eight string segments and of the eight units of an array (4C units first,
    then 2C, C and the terminating C), as drawn. array_share is alpha, the array's part of the
    top-plate capacitance.
    """

    vrefp: float
    vrefn: float
    fclk: float
    sigma_segment: float
    sigma_unit: float
    sigma_offset: float
    sampled_noise: float
    comparator_noise: float
    aperture_lag: float
    vr_residue: float
    held_charge: float
    segments: tuple = (1.0,) * SEGMENTS
    units: tuple = (1.0,) * 8
    array_share: float = ARRAY_SHARE

    @property
    def lsb(self):
        return 2 * (self.vrefp - self.vrefn) / LEVELS

    @property
    def sample_rate(self):
        return self.fclk / 4

    @classmethod
    def from_blocks(cls, figures):
        """Parameters from the block runs' figures.

        Required keys: vrefp, vrefn (V), fclk (Hz), temperature (C), taps (the nine string nodes from
        vrefn to vrefp, V), segment_sigma and unit_sigma (relative), unit_capacitance (F, the eight units
        of one array in the order of Parameters.units), offset_sigma (V), comparator_noise (V rms),
        vr_residue (V). held_charge (V) and aperture_lag (s) are optional and fall back to the budget, and
        array_share falls back to ARRAY_SHARE.
        """
        required = ("vrefp", "vrefn", "fclk", "temperature", "taps", "segment_sigma", "unit_sigma",
                    "unit_capacitance", "offset_sigma", "comparator_noise", "vr_residue")
        missing = [name for name in required if name not in figures]
        if missing:
            raise KeyError(f"block figures lack {', '.join(missing)}")

        taps = np.asarray(figures["taps"], dtype=float)
        units = np.asarray(figures["unit_capacitance"], dtype=float)
        if taps.shape != (SEGMENTS + 1,) or not np.all(np.isfinite(taps)):
            raise ValueError(f"expected nine finite string nodes, got {figures['taps']!r}")
        if units.shape != (8,) or not np.all(np.isfinite(units)) or np.any(units <= 0):
            raise ValueError(f"expected eight positive unit capacitances, got {figures['unit_capacitance']!r}")
        segments = np.diff(taps)
        if np.any(segments <= 0):
            raise ValueError(f"string nodes do not rise from vrefn to vrefp: {taps.tolist()}")

        # Derive kT/C from one side's array and its parasitic share
        share = float(figures.get("array_share", ARRAY_SHARE))
        if not 0 < share <= 1:
            raise ValueError(f"array share {share} lies outside (0, 1]")
        kelvin = float(figures["temperature"]) + 273.15
        sampled = np.sqrt(2 * BOLTZMANN * kelvin / (share * units.sum()))

        budget = budget_parameters()
        values = dict(
            vrefp=float(figures["vrefp"]),
            vrefn=float(figures["vrefn"]),
            fclk=float(figures["fclk"]),
            sigma_segment=float(figures["segment_sigma"]),
            sigma_unit=float(figures["unit_sigma"]),
            sigma_offset=float(figures["offset_sigma"]),
            sampled_noise=float(sampled),
            comparator_noise=float(figures["comparator_noise"]),
            aperture_lag=float(figures.get("aperture_lag", budget.aperture_lag)),
            vr_residue=float(figures["vr_residue"]),
            held_charge=float(figures.get("held_charge", budget.held_charge)),
            segments=tuple(float(value) for value in segments / segments.mean()),
            units=tuple(float(value) for value in units / units.mean()),
            array_share=share,
        )
        for name, value in values.items():
            if not isinstance(value, tuple) and not np.isfinite(value):
                raise ValueError(f"block figure for {name} is not a number: {value}")
        return cls(**values)


def budget_parameters():
    """The error budget's figures at the nominal references and a 100 MHz clock."""
    lsb = 1.0 / LEVELS
    return Parameters(
        vrefp=0.85,
        vrefn=0.35,
        fclk=100e6,
        sigma_segment=0.005,
        sigma_unit=0.01,
        sigma_offset=0.95e-3,
        sampled_noise=0.4e-3,
        comparator_noise=0.5e-3,
        aperture_lag=0.57e-9,
        vr_residue=0.1 * lsb,
        held_charge=0.1 * lsb,
    )


class Instance:
    """One mismatch instance: string segments, every unit of the fourteen arrays and seven offsets.

    Slice k (1 to 7) compares in the coarse step against the pair (tap k, tap 8-k). With the coarse
    count c the mux gives vr1p = tap c, vr2p = tap c+1, vr1n = tap 8-c and vr2n = tap 7-c, and slice j
    connects the units of its preset bits to vr2 and the rest to vr1. The charge on each top plate
    then gives the fine threshold

        Vbp = vr1p + (Cset,p / Ctotal,p)(vr2p - vr1p)
        Vbn = vr1n + (Cset,n / Ctotal,n)(vr2n - vr1n)
        threshold = (ap Vbp - an Vbn - (ap - an) vcm) / ((ap + an) / 2) + offset

    with ap and an the array shares of each side. The coarse threshold is the same with Vbp = tap k and
    Vbn = tap 8-k, so the unit mismatch leaves it alone and the string moves both.
    """

    def __init__(self, parameters, rng):
        self.parameters = parameters
        segments = np.asarray(parameters.segments, dtype=float)
        units = np.asarray(parameters.units, dtype=float)

        # Draw segments, units a side and offsets, in this order
        if rng is None:
            self.segments = segments.copy()
            self.units_p = np.tile(units, (SLICES, 1))
            self.units_n = np.tile(units, (SLICES, 1))
            self.offsets = np.zeros(SLICES)
        else:
            self.segments = segments * (1 + parameters.sigma_segment * rng.standard_normal(SEGMENTS))
            self.units_p = units * (1 + parameters.sigma_unit * rng.standard_normal((SLICES, 8)))
            self.units_n = units * (1 + parameters.sigma_unit * rng.standard_normal((SLICES, 8)))
            self.offsets = parameters.sigma_offset * rng.standard_normal(SLICES)

        self._derive()

    def _derive(self):
        """Taps, preset shares, array shares and coarse thresholds of the drawn values."""
        parameters = self.parameters
        units = np.asarray(parameters.units, dtype=float)

        # Place the taps along the string
        span = parameters.vrefp - parameters.vrefn
        self.taps = parameters.vrefn + span * np.concatenate(([0.0], np.cumsum(self.segments))) / self.segments.sum()
        self.common_mode = (parameters.vrefp + parameters.vrefn) / 2

        # Share of each array on vr2 for its own preset
        self.ratio_p = np.array([self._set_share(self.units_p[index], index + 1) for index in range(SLICES)])
        self.ratio_n = np.array([self._set_share(self.units_n[index], index + 1) for index in range(SLICES)])

        # Array shares, moved by each side's total against the parasitic
        parasitic = (1 - parameters.array_share) / parameters.array_share * units.sum()
        self.share_p = self.units_p.sum(axis=1) / (self.units_p.sum(axis=1) + parasitic)
        self.share_n = self.units_n.sum(axis=1) / (self.units_n.sum(axis=1) + parasitic)

        # Hold the coarse thresholds, which never change with the code
        slices = np.arange(1, SLICES + 1)
        self.coarse_thresholds = self._threshold(self.taps[slices], self.taps[SEGMENTS - slices])
        self.previous_coarse = None

    @classmethod
    def nominal(cls, parameters):
        return cls(parameters, None)

    @staticmethod
    def _set_share(units, preset):
        connected = sum(unit for unit, bit in zip(units, UNIT_BITS) if bit & preset)
        return connected / units.sum()

    def _threshold(self, bottom_p, bottom_n):
        """Differential input at which each slice flips, for its bottom-plate levels."""
        mean_share = (self.share_p + self.share_n) / 2
        balance = (self.share_p - self.share_n) * self.common_mode
        return (self.share_p * bottom_p - self.share_n * bottom_n - balance) / mean_share + self.offsets

    def fine_thresholds(self, coarse, coarse_decisions=None, previous=None):
        """Fine thresholds of the seven slices for coarse count(s) c.

        coarse_decisions (shape (..., 7)) sets the held-charge sign of each slice, and previous the
        coarse count of the conversion before, whose select the vr buses are still leaving.
        """
        coarse = np.asarray(coarse)
        vr1p = self.taps[coarse][..., None]
        vr2p = self.taps[np.minimum(coarse + 1, SEGMENTS)][..., None]
        vr1n = self.taps[SEGMENTS - coarse][..., None]
        vr2n = self.taps[np.maximum(SEGMENTS - 1 - coarse, 0)][..., None]
        bottom_p = vr1p + self.ratio_p * (vr2p - vr1p)
        bottom_n = vr1n + self.ratio_n * (vr2n - vr1n)
        thresholds = self._threshold(bottom_p, bottom_n)

        # Shift by the held charge, down after a coarse 1 and up after a coarse 0
        if coarse_decisions is not None:
            thresholds = thresholds + self.parameters.held_charge * (1 - 2 * np.asarray(coarse_decisions))

        # Leave the vr buses short of their new taps by the settling residue
        if previous is not None:
            step = (np.asarray(previous) - coarse)[..., None] / (SEGMENTS - 1)
            thresholds = thresholds + self.parameters.vr_residue * step
        return thresholds

    def convert(self, vin, rng=None, slope=0.0, previous=None, settled=False):
        """Vectorised conversions of the inputs vin (V) in time order.

        slope (V/s, per input) moves the held input by the aperture lag. previous is the coarse count
        before the first conversion, and None leaves the first one settled. settled leaves every vr bus
        on its tap, as at DC.
        """
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        if not np.all(np.isfinite(vin)):
            raise ValueError("input is not a finite voltage")
        parameters = self.parameters
        held = vin + np.asarray(slope, dtype=float) * parameters.aperture_lag

        # Draw the sampled noise once a slice, shared by its two decisions
        if rng is not None:
            sampled = parameters.sampled_noise * rng.standard_normal((vin.size, SLICES))
            coarse_noise = parameters.comparator_noise * rng.standard_normal((vin.size, SLICES))
            fine_noise = parameters.comparator_noise * rng.standard_normal((vin.size, SLICES))
        else:
            sampled = coarse_noise = fine_noise = np.zeros((vin.size, SLICES))
        seen = held[:, None] + sampled

        # Decide coarse on the tap pairs
        coarse_decisions = (seen + coarse_noise > self.coarse_thresholds).astype(int)
        coarse = coarse_segment(coarse_decisions)

        # Decide fine on the selected segment
        before = np.concatenate(([coarse[0] if previous is None else previous], coarse[:-1]))
        thresholds = self.fine_thresholds(coarse, coarse_decisions, None if settled else before)
        fine_decisions = (seen + fine_noise > thresholds).astype(int)
        codes = SEGMENTS * coarse + fine_decisions.sum(axis=1)
        return coarse_decisions, fine_decisions, codes

    def decide(self, vin, rng=None, slope=0.0):
        """One conversion: the seven coarse and fine decisions (slice 1 first) and the code 8c + f.

        The vr buses start from the coarse count of the previous call on this instance.
        """
        coarse, fine, codes = self.convert([vin], rng, slope, self.previous_coarse)
        self.previous_coarse = int(coarse_segment(coarse[0]))
        return coarse[0], fine[0], int(codes[0])

    def transitions(self):
        """The 63 transitions at DC (m = 1 to 63, from code m-1 to m) in V.

        Transition m is the lowest input plus the length of input range that gives a code under m, as a
        slow ramp's histogram would find it, so a missing code gives two equal transitions.
        """
        span = self.parameters.vrefp - self.parameters.vrefn
        low, high = -2 * span, 2 * span

        # Collect every input where a decision can flip
        coarse_counts = np.arange(SEGMENTS)
        edges = [self.coarse_thresholds.ravel()]
        for decisions in (np.zeros(SLICES, dtype=int), np.ones(SLICES, dtype=int)):
            edges.append(self.fine_thresholds(coarse_counts, decisions).ravel())
        edges = np.unique(np.clip(np.concatenate(edges + [[low, high]]), low, high))

        # Read the code between neighbouring edges
        _, _, codes = self.convert((edges[1:] + edges[:-1]) / 2, settled=True)
        widths = np.diff(edges)
        below = np.array([widths[codes < level].sum() for level in range(1, LEVELS)])
        return low + below
