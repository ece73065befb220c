# n bias devices at twice their units, for less Vdsat in the sink at ff, 1.62 V, -40 C; the p source unchanged
foreach name {mb0 mb1 mb2} {
    dict set sizing groups bias_n devices $name units 8
}
