import math
import sys

from clavarn.gmid import Table, TableError

K_BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15  # K, the tables' 27 C
SLOPE = 1.4  # subthreshold slope factor n of the lvt pair
GAMMA = 2 / 3 * SLOPE  # thermal noise factor, strong-inversion form as an upper bound
BAND = (10.0, 10e3)  # Hz, signal band
CC = 4e-12  # F, Miller capacitor
RZ = 100e3  # Ohm, nulling resistor
BETA = 0.1  # feedback factor C1 / (C1 + C2)
MIM_DENSITY = 2.0e-15  # F/um2, cap_mim_m3_1
LOAD = 5e-12 + 0.9e-12  # F, sampling load plus C1 in series with C2

uA, uS, fF, pF = 1e-6, 1e-6, 1e-15, 1e-12


def device(name, kind, length, current, width):
    """Operating point of one device from its current density ID/W."""
    table = Table(kind, length)
    density = current / width
    gm_id = table.gm_id(density)
    return {
        "name": name, "kind": kind, "w": width, "l": length, "id": current,
        "gm_id": gm_id, "gm": gm_id * current, "vgs": table.vgs(density),
        "cgg": table.at_id_per_w("cgg", density) * width,
        "cgb": table.at_id_per_w("cgb", density) * width,
    }


def width_for(kind, length, current, gm_id):
    """W = ID / (ID/W at the chosen gm/ID)."""
    return current / Table(kind, length).id_per_w(gm_id)


def main():
    rows = []

    # A1 INPUT PAIR
    # Gate area from the flicker budget, 2 uA each from the 4 uA tail.
    pair = device("A1 pair MP1/MP2", "pfet_01v8_lvt", 4, 2 * uA, 400 / 4)
    rows.append(pair)

    # A1 MIRROR
    # Its input-referred flicker goes as (gm3/gm1)^2 / (W L), that is as 1/L^2 at a
    # fixed current density, so each device is two of the kit's longest (L = 20 um)
    # in series. The pair is looked up as one L = 20 um device of half the width.
    mirror = device("A1 mirror 2x40/20", "nfet_01v8_lvt", 20, 2 * uA, 40 / 2)
    rows.append(mirror)

    # A1 STAGE 2
    # 8 uA puts the second pole near 2 MHz, so A1 also holds as a follower in the
    # settle window. W5 = ID5 / (ID/W at the mirror's VGS) for each of two devices,
    # so the first-stage output sits at the mirror's level without systematic offset.
    stage2_w = 4 * uA / Table("nfet_01v8_lvt", 8).at_vgs("id", mirror["vgs"])
    stage2 = device("A1 stage 2, each", "nfet_01v8_lvt", 8, 4 * uA, stage2_w)
    rows.append(stage2)

    # A2 PAIR AND BIAS UNITS
    rows.append(device("A2 pair", "nfet_01v8", 10, 1 * uA, 200 / 10))
    rows.append(device("A2 mirror", "pfet_01v8_lvt", 8, 1 * uA, 32))
    rows.append(device("PMOS bias unit", "pfet_01v8", 4, 1 * uA, 8))
    rows.append(device("NMOS bias unit", "nfet_01v8", 20, 1 * uA, 4))

    print(f"{'device':<18} {'kind':<14} {'W um':>7} {'L um':>5} {'ID uA':>6}"
          f" {'gm/ID':>6} {'gm uS':>6} {'|VGS| V':>8} {'Cgg fF':>7} {'Cgb fF':>7}")
    for row in rows:
        print(f"{row['name']:<18} {row['kind']:<14} {row['w']:7.2f} {row['l']:5.0f}"
              f" {row['id'] / uA:6.2f} {row['gm_id']:6.2f} {row['gm'] / uS:6.2f}"
              f" {row['vgs']:8.3f} {row['cgg'] / fF:7.1f} {row['cgb'] / fF:7.1f}")
    print()

    # MILLER CAPACITOR
    # GBW = gm1 / (2 pi Cc), and the loop crosses over at beta GBW.
    gm1 = pair["gm"]
    gbw = gm1 / (2 * math.pi * CC)
    side = math.sqrt(CC / MIM_DENSITY)
    print(f"GBW = gm1 / (2 pi Cc) = {gbw / 1e6:.2f} MHz with Cc = {CC / pF:.1f} pF"
          f" ({side:.1f} um square MIM), crossover {BETA * gbw / 1e3:.0f} kHz")

    # SECOND POLE
    # p2 = gm5 / (2 pi C_load)
    p2 = 2 * stage2["gm"] / (2 * math.pi * LOAD)
    print(f"p2 = gm5 / (2 pi C_load) = {p2 / 1e6:.2f} MHz")

    # NULLING RESISTOR
    # z = 1 / (2 pi Cc (Rz - 1/gm5)), in the left half-plane for Rz above 1/gm5.
    inverse_gm5 = 1 / (2 * stage2["gm"])
    zero = 1 / (2 * math.pi * CC * (RZ - inverse_gm5))
    print(f"1/gm5 = {inverse_gm5 / 1e3:.1f} kOhm, Rz = {RZ / 1e3:.0f} kOhm puts the zero at"
          f" {zero / 1e6:.2f} MHz")

    # THERMAL NOISE
    # S_pair = 2 * 4kT gamma / gm1 * (1 + gm3 / gm1), input-referred
    four_kt = 4 * K_BOLTZMANN * TEMPERATURE
    density_device = four_kt * GAMMA / gm1
    density_a1 = 2 * density_device * (1 + mirror["gm"] / gm1)
    vn = math.sqrt(density_a1 * (BAND[1] - BAND[0]))
    print(f"4kT gamma / gm1 = {math.sqrt(density_device) * 1e9:.1f} nV/rtHz per device,"
          f" gamma = {GAMMA:.3f}")
    print(f"A1 pair and mirror = {math.sqrt(density_a1) * 1e9:.1f} nV/rtHz,"
          f" {vn * 1e6:.2f} uVrms from {BAND[0]:g} Hz to {BAND[1]:g} Hz")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        sys.exit(1)
