Design review: cases of the second reading
==========================================

Cases found in a second reading of the plan that held for the plan. Each
is shown by a run and closed or left open in the project's Design review
table, which names the runs and their results.

1. **An over-cancelled code could pass as valid.** Read at the normal end of
   p2, the settling error still at the amplifier's input adds a positive
   term to 1/a0, so a code with a large negative open-loop gain reads
   positive while its gain reads nearest 2. The trim now reads a0 after
   holding p2 until the top plates stop moving, and the gain at the normal
   end of p2.

2. **Each trim code on another mismatch draw.** Changing the trim by
   parameters and a reset draws the random device errors again, so the
   procedure would pick among different chips. The codes are now DC sources
   in otherwise identical decks with the same seed, and the trim checks that
   one device's threshold shift is the same at every code.

3. **The registered code could differ from the reference used.** A code
   registered while one comparator is still undecided can disagree with the
   reference the multiplexer applies once it decides. The multiplexer now
   sees both outputs of each comparator (their difference is the valid
   signal) and each decision is held in a latch until the next one; the
   register of the logic (not built yet) takes the held code on the fall
   of p2.

4. **No 0.4 V step in the job bench.** With the outputs shorted in every
   p1, levels inside +-0.375 V never step the residue by 0.4 V. The job
   bench now converts +-0.4 V and reads the settling there, against the
   residue after a long hold.
