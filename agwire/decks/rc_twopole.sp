* two-pole model played back: two first-order sections (1 ohm, C = 1/p)
* summed by stacked VCVSs, V(out) = (k1/p1) V(a) + (k2/p2) V(b), so that
* V(out)/V(in) = k1/(s+p1) + k2/(s+p2)
R{{id}}a {{inp}} {{id}}_a 1
C{{id}}a {{id}}_a 0 {{c1}}
R{{id}}b {{inp}} {{id}}_b 1
C{{id}}b {{id}}_b 0 {{c2}}
E{{id}}a {{out}} {{id}}_m {{id}}_a 0 {{g1}}
E{{id}}b {{id}}_m 0 {{id}}_b 0 {{g2}}
