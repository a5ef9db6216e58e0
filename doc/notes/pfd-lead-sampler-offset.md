# PFD lead sampler offset

## What failed

`lead` stayed low with `ref` leading `div` by 20 ps and by 50 ps (schematic, `benches/pfd_tb.sp`, tt). It was correct from 100 ps on.

## Cause

The sampler is a true single-phase flip-flop that samples `upb` on the rising edge of `dn`. When `ref` leads, `upb` falls first and the first stage node `l1` has to rise through two series PMOS devices before `dn` closes the stage. With 0.5 um and then 1 um devices, `l1` reached only 0.58 V in the 46 ps between the two edges.

## Fix

Both series PMOS devices of the first stage are now 2 um, which makes `l1` cross mid-rail before `dn` rises at 50 ps lead.

This is only a partial fix. In the final tt run `lead` is still low at 5 ps and 20 ps lead and correct from 100 ps, so the sampler has an offset of some tens of picoseconds in favour of `div`. The two inputs do not reach the sampler through the same kind of stage, and a symmetric arbiter would remove the offset at the cost of more devices. `lead` is not used as the LMS error, but any use of it as a phase sign near lock must allow for the offset.
