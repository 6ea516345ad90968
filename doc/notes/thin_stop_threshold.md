# Thin stop set by the logic threshold

The first stop comparator drove its gate logic straight from the mirror-loaded stage. That output has to swing from
its balanced level (about 0.65 V) to the gate's threshold (about 0.9 V), so the stop sat about 4 mV high at FBW and
the thin segment held the rail near 1.188 V instead of 1.18 V. The amplifier then saw only 6 mV of error at FB and
moved the gate slowly, so at tt and 20 uA the thin segment was still switching when THIN_EN fell (handover_ns of
5 ns in the wake bench).

A second stage now follows the pair. It is a copy of the mirror load run against half the tail current, so it trips
where the pair balances. In the sign-off run the thin driver stops by itself 397 ns (0 uA) and 138 ns (20 uA) before THIN_EN falls at tt,
and 37 ns before at ss_cold with 20 uA.

Lowering the stop instead, as a second reading of the plan suggested, was also run. FBW at unit 61 (1.161 V) and at
unit 62 (1.142 V) gave hand-overs of 200 to 530 ns, but the amplifier then has to lift the rail to 1.164 V on its
own and t_wake at ss_cold and 20 uA grew to 0.997 us and 1.093 us, so FBW stayed at unit 60 then. The stop has
since moved to 1.173 V with a faster amplifier behind it; see the note on the thin stop window.
