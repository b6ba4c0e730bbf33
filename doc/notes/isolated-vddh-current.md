# VDDH current of an isolated lane

## What failed

With the lanes isolated and their inputs high, the bank drew 270 uA from VDDH at ff_hot with VDDL at 0.5 V and 1.04 mA with VDDL at 1.2 V, over 100 uA a lane. No row saw it: the isolated rows of signoff/guelift_project.toml measured VDDL current only, and the static rows measure live lanes. It showed up while tracing a stress pair: in the stress bench at tt the node o1 of every lane sat at 0.44 V for the whole isolation.

The figures come from `signoff sim signoff/guelift_project.toml iso_current --corner ff_hot` on commit e42a076 (extracted lane).

## Cause

XMnd held the pull-down's foot at VSS while the footer XMnf was off. With IN high, GA and IN kept XMn1 and XMn2 on, so they pulled N1 down through XMnd against the isolation clear XMcl, and N1 sat at 0.14 V. N2 was then high, so XMo1 was on while XMo4 held outb high, and current ran from VDDH through XMo4, XMo1 and the o1 hold XMo7 to VSS. OUT stayed low, so no output row failed.

## Fix

XMnd now ties foot to N1 rather than to VSS while the lane is isolated. XMn1 and XMn2 then have no voltage across them, XMcl holds N1 at VDDH, N2 is low and XMo1 is off. Foot still never floats, which is why XMnd was there.

XMnd has since moved from N1 to VDDH, because on N1 it pulled N1 to ground with the footer at the release (doc/notes/release-pulse.md); the isolated VDDH current is the same.

| Case, ff_hot | VDDH current of the bank, before | After |
|---|---|---|
| isolated, inputs high, VDDL 0.5 V | 270 uA | 3.18 uA |
| isolated, inputs high, VDDL 1.2 V | 1.04 mA | 2.94 uA |

The after figures are from `signoff sim signoff/guelift_project.toml iso_current --corner ff_hot --schematic` (schematic lane, extracted detector). The bank's 3 uA is the detector and the bias; the live macro draws 3.26 uA at the same corner.

## Guard

The project rows isolated_vddh_high and isolated_vddh_low hold the isolated bank's VDDH current, detector included, to 250 nA a lane at tt, the 2 uA of macro_static shared by eight lanes. The schematic gives 173 nA a lane at tt; the old lane gave over 100 uA.
