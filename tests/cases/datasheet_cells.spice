* The cells of bench box
* bjt_core, extracted by Magic
.subckt bjt_core ea eb ec rc vss
.ends
