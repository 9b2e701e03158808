import math

PITCH_MM = 0.1


# parallel straight filaments of equal length (F. W. Grover, Inductance
# Calculations, chapter on parallel straight filaments of equal length)
def mutual_nh(length, distance):
    ratio = length / distance
    return 0.2 * length * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


# name, bonds, length in mm; the self inductance is 1 nH/mm
for name, bonds, length in (("vss", 8, 0.5), ("rfgnd", 2, 1.0)):
    for first in range(1, bonds + 1):
        for second in range(first + 1, bonds + 1):
            coupling = mutual_nh(length, PITCH_MM * (second - first)) / length
            print(f"k{name}{first}{second} l{name}{first} l{name}{second} {coupling:.3f}")
