# Chain layout: TopVia1 under the MIM tab

## Failure
The stack that takes each MIM's top plate down to its metal3 track failed TV1.d twice.

## Cause
The TopMetal1 tab ended flush with the TopVia1 cut; TopMetal1 must enclose TopVia1 by 0.42 um.

## Fix
The tab runs 0.42 um past the cut.
