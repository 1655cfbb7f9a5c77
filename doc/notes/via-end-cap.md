# Metal2 end cap at a via on a kit cell pin

## 1 Cause

The first tgsw layout failed the kit's rule M2.c1 at its three gate stubs. Each stub was drawn from the centre of the Via1 that lands on a kit cell's Metal1 pin, so Metal2 ended flush with the via and had no end cap. The slice never met this, because its stubs run through their vias to a track on both sides.

## 2 Fix

A stub that starts at a via now starts 0.17 um below its centre, which leaves Metal2 0.07 um past the via's edge.
