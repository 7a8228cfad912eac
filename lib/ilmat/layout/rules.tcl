# Layout rules and engine state

namespace eval rows {
    # Lengths are in Magic's internal units of 5 nm, not in lambda.
    # Tracks and stubs are drawn narrower than the via pads, which are
    # widened along the wire, to keep the side coupling between wires low.
    variable track_width 40
    variable track_pitch 84
    variable track_end 40
    variable track_gap 28
    variable stub_width 46
    variable stub_conflict 92
    variable stub_overlap 20
    variable tap_overlap 40
    variable via1_size 52
    variable via1_surround 6
    variable via2_size 56
    variable via2_surround 9
    variable via3_size 64
    variable bridge_width 66
    variable column_width 66
    variable column_pitch 130
    variable column_min_length 146
    variable edge_clear 28
    variable element_gap 60
    variable row_gap 60
    variable well_gap 80

    # Unlike neighbours in a row stand apart by the n-well enclosure of
    # pMOS diffusion plus the n-well spacing to nMOS diffusion, and wells
    # that are not merged by the n-well spacing
    variable well_space 108
    variable well_spacing 254

    # A fast net's track keeps half a micron more from every other track
    # beside it, supplies included, since the wiring allowance counts its
    # coupling to a supply as well. That costs less in the stubs that cross
    # the gap than it saves in side coupling.
    variable fast_space 100

    # A supply part that stops this far short of the supply's widest pins,
    # in a channel whose signals reach this far beyond it, is tied to the
    # nearest joined channel instead of reaching out to the trunk
    variable local_reach 1000

    # The kit's generators put the metal1 pad of a diffusion contact from
    # 17 to 75 units inside the source and drain edge, and a tap's metal1
    # stops this far short of its ends
    variable pad_near 23
    variable pad_far 69
    variable tap_inset 12

    variable tap_half 29
    variable tap_min_height 84

    # Twins that cross swap tracks on the axis, where one of them steps and
    # the other bridges. A wide gap to the tracks beside a crossing keeps
    # that unequal stretch from coupling to its neighbours.
    variable crossing_space 196

    # Taps stand within 10 um of every device in their row, which leaves
    # room under the 15 um latch-up limit for tall devices
    variable tap_reach 2000
    variable well_margin 40

    variable cells {}
    variable prefix block
    variable design {}
    variable rows {}
    variable pins {}
    variable columns {}
    variable taken {}
    variable reserved {}
    variable reach 0
    variable splits {}
    variable whole {}
    variable channels {}
    variable turns {}
    variable pads {}
    variable anchors {}
    variable ties {}
}
