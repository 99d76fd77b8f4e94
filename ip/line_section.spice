.subckt line_section a b l=2.653n c=0.761p r=3.333

* half-weight shunt c at both ends keeps the ladder symmetric
c0 a 0 {c/16}

r1 a m1 {r/8}
l1 m1 n1 {l/8}
c1 n1 0 {c/8}

r2 n1 m2 {r/8}
l2 m2 n2 {l/8}
c2 n2 0 {c/8}

r3 n2 m3 {r/8}
l3 m3 n3 {l/8}
c3 n3 0 {c/8}

r4 n3 m4 {r/8}
l4 m4 n4 {l/8}
c4 n4 0 {c/8}

r5 n4 m5 {r/8}
l5 m5 n5 {l/8}
c5 n5 0 {c/8}

r6 n5 m6 {r/8}
l6 m6 n6 {l/8}
c6 n6 0 {c/8}

r7 n6 m7 {r/8}
l7 m7 n7 {l/8}
c7 n7 0 {c/8}

r8 n7 m8 {r/8}
l8 m8 b {l/8}
c8 b 0 {c/16}

.ends line_section
