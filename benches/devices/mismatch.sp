* threshold mismatch, 300 diodes of W = L = 4 um for each type, each on its own current source
.include corner.spice
.option abstol=1e-15 gmin=1e-15 seed=1

* At 1 nA the nmos diode sits within about one thermal voltage of 0 V, where its drain term
* takes up part of each threshold shift, so each diode carries 100 nA.
.param bias=100n

vdd vdd 0 {vdd}

* TEN DIODES OF EACH TYPE
.subckt nmos_ten vdd
i0 vdd g0 {bias}
x0 g0 g0 0 0 sg13_lv_nmos w=4u l=4u ng=1
i1 vdd g1 {bias}
x1 g1 g1 0 0 sg13_lv_nmos w=4u l=4u ng=1
i2 vdd g2 {bias}
x2 g2 g2 0 0 sg13_lv_nmos w=4u l=4u ng=1
i3 vdd g3 {bias}
x3 g3 g3 0 0 sg13_lv_nmos w=4u l=4u ng=1
i4 vdd g4 {bias}
x4 g4 g4 0 0 sg13_lv_nmos w=4u l=4u ng=1
i5 vdd g5 {bias}
x5 g5 g5 0 0 sg13_lv_nmos w=4u l=4u ng=1
i6 vdd g6 {bias}
x6 g6 g6 0 0 sg13_lv_nmos w=4u l=4u ng=1
i7 vdd g7 {bias}
x7 g7 g7 0 0 sg13_lv_nmos w=4u l=4u ng=1
i8 vdd g8 {bias}
x8 g8 g8 0 0 sg13_lv_nmos w=4u l=4u ng=1
i9 vdd g9 {bias}
x9 g9 g9 0 0 sg13_lv_nmos w=4u l=4u ng=1
.ends

.subckt pmos_ten vdd
i0 g0 0 {bias}
x0 g0 g0 vdd vdd sg13_lv_pmos w=4u l=4u ng=1
i1 g1 0 {bias}
x1 g1 g1 vdd vdd sg13_lv_pmos w=4u l=4u ng=1
i2 g2 0 {bias}
x2 g2 g2 vdd vdd sg13_lv_pmos w=4u l=4u ng=1
i3 g3 0 {bias}
x3 g3 g3 vdd vdd sg13_lv_pmos w=4u l=4u ng=1
i4 g4 0 {bias}
x4 g4 g4 vdd vdd sg13_lv_pmos w=4u l=4u ng=1
i5 g5 0 {bias}
x5 g5 g5 vdd vdd sg13_lv_pmos w=4u l=4u ng=1
i6 g6 0 {bias}
x6 g6 g6 vdd vdd sg13_lv_pmos w=4u l=4u ng=1
i7 g7 0 {bias}
x7 g7 g7 vdd vdd sg13_lv_pmos w=4u l=4u ng=1
i8 g8 0 {bias}
x8 g8 g8 vdd vdd sg13_lv_pmos w=4u l=4u ng=1
i9 g9 0 {bias}
x9 g9 g9 vdd vdd sg13_lv_pmos w=4u l=4u ng=1
.ends

* A HUNDRED OF EACH TYPE
.subckt nmos_hundred vdd
x0 vdd nmos_ten
x1 vdd nmos_ten
x2 vdd nmos_ten
x3 vdd nmos_ten
x4 vdd nmos_ten
x5 vdd nmos_ten
x6 vdd nmos_ten
x7 vdd nmos_ten
x8 vdd nmos_ten
x9 vdd nmos_ten
.ends

.subckt pmos_hundred vdd
x0 vdd pmos_ten
x1 vdd pmos_ten
x2 vdd pmos_ten
x3 vdd pmos_ten
x4 vdd pmos_ten
x5 vdd pmos_ten
x6 vdd pmos_ten
x7 vdd pmos_ten
x8 vdd pmos_ten
x9 vdd pmos_ten
.ends

* THREE HUNDRED OF EACH TYPE
xn0 vdd nmos_hundred
xn1 vdd nmos_hundred
xn2 vdd nmos_hundred
xp0 vdd pmos_hundred
xp1 vdd pmos_hundred
xp2 vdd pmos_hundred

.control
set num_threads=1
set numdgt=9
op
print v(vdd)

* GATE OF DIODE 100 A + 10 B + C
let a = 0
while a < 3
  set a_text = "$&a"
  let b = 0
  while b < 10
    set b_text = "$&b"
    let c = 0
    while c < 10
      set c_text = "$&c"
      print v(xn{$a_text}.x{$b_text}.g{$c_text}) v(xp{$a_text}.x{$b_text}.g{$c_text})
      let c = c + 1
    end
    let b = b + 1
  end
  let a = a + 1
end
.endc
.end
