from dataclasses import dataclass

from sizing.netlist import NMOS, PMOS

# KIT PASSIVES
RPPD_SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}  # ohm per square
RPPD_WIDTH_BIAS = 0.006  # um added to the drawn width
RPPD_END = 35.0  # ohm um, each end, divided by the width
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_END_TC1 = -950e-6
CMIM_AREA = {"typ": 1.5e-15, "wcs": 1.65e-15, "bcs": 1.35e-15}  # F per um2
CMIM_PERIMETER = 40e-18  # F per um

# CORNERS
# Each corner reads the table of its process and temperature and sets its own
# supply and passives. The crossings carry the names of the sign-off crossings
# configuration.
@dataclass(frozen=True)
class Corner:
    table: str
    vdd: float
    passives: str


CORNERS = {
    "tt": Corner("tt", 1.2, "typ"),
    "ss_cold": Corner("ss_cold", 1.08, "wcs"),
    "ss_hot": Corner("ss_hot", 1.08, "wcs"),
    "ff_cold": Corner("ff_cold", 1.32, "bcs"),
    "ff_hot": Corner("ff_hot", 1.32, "bcs"),
    "tt_1v08": Corner("tt", 1.08, "typ"),
    "ss_bcs_cold": Corner("ss_cold", 1.08, "bcs"),
    "ss_bcs_hot": Corner("ss_hot", 1.08, "bcs"),
    "ff_wcs_cold": Corner("ff_cold", 1.32, "wcs"),
    "ff_wcs_hot": Corner("ff_hot", 1.32, "wcs"),
    "ff_hot_1v08": Corner("ff_hot", 1.08, "bcs"),
    "ss_cold_1v32": Corner("ss_cold", 1.32, "wcs"),
}
NOMINAL_CORNER = "tt"

# BENCH
PHOTODIODE = 2e-12
LOAD = 250.0
IREF = 100e-6

# WIRE LOADS
# The estimates of the benches' wire-load include, repeated here
WIRE_INA = 20e-15
WIRE_X1 = 10e-15
WIRE_X2 = 10e-15
WIRE_OUT = 20e-15

# KIT MISMATCH, per instance
SIGMA_VT_AREA = {NMOS: 3.9e-3, PMOS: 2.2e-3}  # V um
SIGMA_W = 4e-3  # um
SIGMA_L = 2e-3  # um

# LOOP CHOICES
T0_DESIGN = 3.0
RF_BCS_FACTOR = 0.9
A_SF_DESIGN = 0.7
A_CS_DESIGN = 6.0  # R2 alone loads x2
X1_LEVEL = 0.66  # V, M2's VGS, sets the R1 drop
X2_LEVEL = 0.87  # V, follower VGS above the output, sets the R2 drop
STACK_ROOM = 0.1  # V, x1 above VDsat(M1) + VDsat(MB1)

# CURRENTS, per half at tt
I_INPUT = 1.6e-3  # MB1
I_GAIN = 2.4e-3  # M2, the bleed and R2 together
I_FOLLOWER = 2.1e-3  # MB3


@dataclass(frozen=True)
class Stage:
    role: str
    cell: str
    group: str  # side a; side b swaps the last letter
    gm_id: float  # S/A, the design's choice at tt
    vds: float  # V, at which the current density is read


# SIGNAL PATH, per half
# The sinks' gm/ID sits low for offset and noise, M1 and M2 sit in moderate
# inversion. The bleed feeds the cascode source, well clear of its VDsat, so
# R2 alone loads x2 and the cascode carries only R2's current.
M1 = Stage("common gate M1", "tia_input", "xm1a", 12.8, 0.35)
MB1 = Stage("input sink MB1", "tia_input", "xmb1a", 8.6, 0.33)
M1P = Stage("injection M1P", "tia_input", "xm1pa", 8.0, 0.5)
M2 = Stage("gain stage M2", "tia_gain", "xm2a", 7.55, 0.3)
M2C = Stage("cascode M2C", "tia_gain", "xm2ca", 12.0, 0.55)
MP2 = Stage("bleed MP2", "tia_gain", "xmp2a", 7.0, 0.6)
M3 = Stage("follower M3", "tia_follower", "xm3a", 9.55, 0.6)
MB3 = Stage("follower sink MB3", "tia_follower", "xmb3a", 11.1, 0.28)
SIGNAL_PATH = (M1, MB1, M1P, M2, M2C, MP2, M3, MB3)

R1 = ("tia_input", "xr1a")
R2 = ("tia_gain", "xr2a")
RF = ("tia_feedback", "xrfa")
CF = ("tia_feedback", "xcfa")

# PLAN TARGETS
# (low, high, corners that are judged); None leaves a side open, and no corners
# means every corner.
ALL = ()
TARGETS = {
    "zt_dbohm": (60.0, None, ALL),
    "i2_deviation": (-0.25, 0.25, ALL),
    "margin": (0.05, None, ALL),
    "stack": (0.0, None, ("ff_hot", "ff_hot_1v08")),
    "ina": (0.30, 0.35, ("ss_cold",)),
    "x1": (0.65, 0.75, ("ss_cold",)),
    "x2": (0.85, 0.90, ("ss_cold",)),
    "out": (0.25, 0.30, ("ss_cold",)),
    "cin": (None, 2.6e-12, ("ss_hot",)),
    "f_in": (1.8e9, None, ("ss_hot",)),
    "c2": (None, 0.35e-12, ("ss_hot",)),
    "a_cs": (3.5, 4.5, ("ss_hot",)),
    "a_sf": (0.665, 0.735, ("ss_hot",)),
    "t0": (3.0, None, ALL),
    "t0_f2": (1.3e9, None, ("ss_hot",)),
    "ft2": (15e9, None, ("ss_hot",)),
    "x2_ratio": (3.0, None, ("ss_hot",)),
    "bandwidth": (1.3e9, None, ("ss_hot",)),
    "noise_mb1": (None, 2.0e-22, ("ss_hot",)),
    "noise_m1p": (None, 1.2e-22, ("ss_hot",)),
    "noise_resistors": (None, 6e-23, ("ss_hot",)),
    "noise": (None, 20e-12, ALL),
    "offset_mb1": (None, 3.3e-3, ("tt",)),
    "offset_m1p": (None, 2.5e-3, ("tt",)),
    "offset_rest": (None, 2.2e-3, ("tt",)),
    "offset": (None, 10e-3, ("tt",)),
    "supply_current": (12e-3, 14e-3, ("tt",)),
    "bias_current": (None, 1.0e-3, ("tt",)),
    "power": (None, 25e-3, ("tt",)),
}
