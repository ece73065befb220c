# bias devices at L = 0.25 um in place of 0.5 um, for less Vdsat in the source and sink at the same width
foreach group {bias_n bias_p} {
    dict set sizing groups $group l 0.25
}
