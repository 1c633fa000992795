"""Hand analysis: the reference's closed forms, the terms it leaves out, and the sizing run on the kit's figures."""
