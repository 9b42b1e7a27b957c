## 1 Bench

Each copy of the front end in the recovery benches draws its own mismatch, so in a mismatch sample
copies b and c differ in more than their release order. This record runs benches/recovery_18db.sp
once without mismatch, where the three copies are alike, and the difference between copy b (LNA
and PGA released together) and copy c (PGA released 200 us after the LNA) is the effect of the
release order alone. The figures are those of the overload recovery record. The run is made at tt only.
